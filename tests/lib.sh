# Shared pieces of the shell tests
failures=0

pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }

# fail case LABEL and stop unless ngspice and every named file are present
require_inputs() {
    local label=$1 missing="" file
    shift
    command -v ngspice > /dev/null || missing="$missing ngspice"
    for file in "$@"; do
        [ -s "$file" ] || missing="$missing $file"
    done
    if [ -n "$missing" ]; then
        fail "$label" "missing$missing"
        exit 1
    fi
}

# make a run folder in $work with ngspice settings and, given a corner, its model header
spice_workdir() {
    local label=$1 corner=${2:-}
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
    printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n' > "$work/.spiceinit"
    if [ -n "$corner" ] && ! tools/corner_header.sh "$corner" > "$work/header.sp"; then
        fail "$label" "tools/corner_header.sh $corner failed"
        exit 1
    fi
}
