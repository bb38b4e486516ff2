#!/usr/bin/env bash
# Per-unit-length values of parallel lines
set -euo pipefail

usage() {
    echo "usage: $0 LAYER WIDTH_UM SPACING_UM LINES LENGTH_UM" >&2
    echo "  LAYER met1..met4, LINES 2 or 3" >&2
    exit 2
}

positive() {
    [[ $2 =~ ^[0-9]*\.?[0-9]+$ ]] && awk -v value="$2" 'BEGIN { exit !(value > 0) }' ||
        { echo "parallel_lines.sh: $1 must be a positive number, not '$2'" >&2; exit 2; }
}

# check the arguments
[ $# -eq 5 ] || usage
layer=$1
width=$2
spacing=$3
lines=$4
length=$5
case $layer in
met1 | met2 | met3 | met4) ;;
*) echo "parallel_lines.sh: layer must be met1..met4, not '$layer'" >&2; exit 2 ;;
esac
positive WIDTH_UM "$width"
positive SPACING_UM "$spacing"
positive LENGTH_UM "$length"
case $lines in
2 | 3) ;;
*) echo "parallel_lines.sh: LINES must be 2 or 3, not '$lines'" >&2; exit 2 ;;
esac
: "${PDK_ROOT:?PDK_ROOT is not set}"
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
tech=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
for file in "$rcfile" "$tech"; do
    [ -f "$file" ] || { echo "parallel_lines.sh: missing $file" >&2; exit 1; }
done
command -v magic >/dev/null || { echo "parallel_lines.sh: magic is not on PATH" >&2; exit 1; }

work=$(mktemp -d "${TMPDIR:-/tmp}/epoxy-lines.XXXXXX")
log=$work/magic.log

# run magic in the scratch folder
export EPOXY_LAYER=$layer EPOXY_WIDTH=$width EPOXY_SPACING=$spacing EPOXY_LINES=$lines EPOXY_LENGTH=$length
export EPOXY_WORK=$work
script=$(cd "$(dirname "$0")" && pwd)/parallel_lines.tcl
if ! (cd "$work" && magic -dnull -noconsole -rcfile "$rcfile" "$script" </dev/null 2>&1) \
    | tee "$log" | grep --line-buffered '^parallel_lines: ' >&2; then
    echo "parallel_lines.sh: magic failed, log in $log" >&2
    exit 1
fi
if [ ! -s "$work/values.txt" ]; then
    echo "parallel_lines.sh: magic wrote no values, log in $log" >&2
    exit 1
fi

# print the values
echo "# per-unit-length values from: tcl/parallel_lines.sh $layer $width $spacing $lines $length"
cat "$work/values.txt"
rm -rf "$work"
