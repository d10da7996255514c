# one inv_1 input from its extracted netlist, in fF: the gate oxide of each device at the tt models' toxe (4.148 nm for
# nfet_01v8, 4.23 nm for pfet_01v8_hvt), and every wiring capacitor on A
function number(text) {
    return text ~ /^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/
}

function setting(name,    k) {
    for (k = 7; k <= NF; k++)
        if (index($k, name "=") == 1)
            return substr($k, length(name) + 2)
    return ""
}

function refuse(message) {
    print "input_capacitance: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

toupper(substr($1, 1, 1)) == "X" {
    if ($6 == "sky130_fd_pr__nfet_01v8")
        cox = 8.325
    else if ($6 == "sky130_fd_pr__pfet_01v8_hvt")
        cox = 8.163
    else
        refuse("no oxide capacitance for " $6 " of " $1)
    if (!number(setting("w")) || !number(setting("l")))
        refuse("no plain w and l on " $1)
    oxide += setting("w") * setting("l") * cox
}

toupper(substr($1, 1, 1)) == "C" && ($2 == "A" || $3 == "A") {
    if (!number($4))
        refuse("the value of " $1 " is not a plain number")
    wiring += $4 * 1e15
}

END {
    if (failed)
        exit 1
    if (oxide == 0)
        refuse("no device")
    printf "%.4f\n", oxide + wiring
}
