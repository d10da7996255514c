study_setup() {
    study=$1
    corner=$2
    case $corner in
        tt) temp=25; vdd=1.8 ;;
        ss) temp=100; vdd=1.6 ;;
        *) echo "$study: unknown corner '$corner' (tt or ss)" >&2; exit 2 ;;
    esac
    : "${PDK_ROOT:?$study: PDK_ROOT is not set}"
    studies=$(cd "$(dirname "$0")/.." && pwd)
    root=$(dirname "$studies")
    run_dir=${STUDY_RUN_DIR:-$root/build/studies}/$study-$corner
    rm -rf "$run_dir"
    mkdir -p "$run_dir"
    cp "$studies/$study"/*.sp "$studies/parts"/*.spice "$run_dir"/
    cp "$studies/$study"/*.spice "$run_dir"/ 2>/dev/null || true
    cp "$root/cells/inv_1/gt9.spice" "$run_dir/inv_1.spice"
    # kit paths are written here, so that no deck names them
    cat > "$run_dir/kit.spice" <<KIT
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $corner
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp $temp
.param vdd=$vdd
KIT
    echo "set num_threads=1" > "$run_dir/.spiceinit"
}

# one ngspice session; NAME=VALUE replaces the deck's .param or .options line of that name
simulate() {
    deck=$1
    shift
    name=${deck%.sp}
    for setting in "$@"; do
        name=$name-$(echo "$setting" | tr '=' '_')
    done
    (
        cd "$run_dir"
        cp "$deck" "$name.run.sp"
        for setting in "$@"; do
            sed -i -E "s/^\.(param|options) ${setting%%=*}=.*/.\1 $setting/" "$name.run.sp"
        done
        status=0
        ngspice -b "$name.run.sp" > "$name.log" 2>&1 || status=$?
        # measures named trial_ are a search's scratch and are left out
        grep -E '^[a-z][a-z0-9_]* *= *[-+0-9.eE]+( |$)' "$name.log" | grep -v '^trial_' |
            awk '{ print $1, "=", $3 }' > "$name.figures" || true
        if [ $status -ne 0 ] || grep -qiE '^error|run_incomplete|measure.*failed|simulation interrupted due to error' "$name.log"; then
            echo "$study $corner: $name failed, see $run_dir/$name.log" >&2
            exit 1
        fi
    )
    echo "$study $corner: $name"
    sed 's/^/  /' "$run_dir/$name.figures"
}
