class GlidetrackError(Exception):
    """A refusal of the tool's input, or a step it can't finish, told in one line that names the file and the cause.

    Every error of the project derives from it, so the command line catches these and lets any other exception
    through as the programming error that it is.
    """
