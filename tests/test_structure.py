import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "glidetrack"


def parsed():
    return {path.stem: ast.parse(path.read_text(), str(path)) for path in sorted(PACKAGE.glob("*.py"))}


def package_imports(tree, modules):
    """[(line, module, names)] of each import of a module of the package, at any depth, with the names it takes
    from that module; names is None where the module itself is imported."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            inside = node.level == 1 or (node.level == 0 and (node.module or "").split(".")[0] == "glidetrack")
            if not inside:
                continue
            parts = (node.module or "").split(".")
            if node.level == 0:
                parts = parts[1:]
            if parts and parts[0]:
                if parts[0] in modules:
                    found.append((node.lineno, parts[0], [alias.name for alias in node.names]))
            else:
                found += [(node.lineno, alias.name, None) for alias in node.names if alias.name in modules]
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "glidetrack" and len(parts) > 1 and parts[1] in modules:
                    found.append((node.lineno, parts[1], None))
    return found


def bound_names(tree, modules):
    """{name: module} of the names that a module binds to modules of the package."""
    bound = {}
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and (node.level == 1 and not node.module):
            bound.update({alias.asname or alias.name: alias.name for alias in node.names if alias.name in modules})
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module == "glidetrack":
            bound.update({alias.asname or alias.name: alias.name for alias in node.names if alias.name in modules})
    return bound


def cycle(graph):
    """One import cycle of the graph {module: {module}} as a list of modules, or None."""
    state, path = {}, []

    def visit(module):
        state[module] = "open"
        path.append(module)
        for other in sorted(graph[module]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[module] = "done"
        path.pop()
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return None


def private(name):
    return name.startswith("_") and not (name.startswith("__") and name.endswith("__"))


def test_modules_import_no_circle():
    trees = parsed()
    graph = {name: {module for _, module, _ in package_imports(tree, trees) if module != name} for name, tree in trees.items()}
    assert cycle(graph) is None, "import cycle: " + " -> ".join(cycle(graph))


def test_no_module_takes_another_modules_private_names():
    trees = parsed()
    taken = []
    for name, tree in trees.items():
        for line, module, names in package_imports(tree, trees):
            taken += [f"{name}.py:{line} imports {module}.{found}" for found in names or () if private(found) and module != name]
        bound = bound_names(tree, trees)
        for node in ast.walk(tree):
            if (isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in bound
                    and bound[node.value.id] != name and private(node.attr)):
                taken.append(f"{name}.py:{node.lineno} uses {bound[node.value.id]}.{node.attr}")
    assert not taken, "private names taken across modules: " + "; ".join(taken)


def test_the_checks_find_a_circle_and_a_private_name():
    modules = {"one", "two"}
    one = ast.parse("from . import two\nfrom .two import _hidden\n\ndef run():\n    return two._inner()\n")
    two = ast.parse("def load():\n    from .one import run\n    return run\n")
    imports = package_imports(one, modules)
    assert [(module, names) for _, module, names in imports] == [("two", None), ("two", ["_hidden"])]
    assert bound_names(one, modules) == {"two": "two"}
    graph = {"one": {module for _, module, _ in imports}, "two": {module for _, module, _ in package_imports(two, modules)}}
    assert cycle(graph) == ["one", "two", "one"]
    assert cycle({"one": {"two"}, "two": set()}) is None
    assert private("_inner") and not private("__name__") and not private("inner")
