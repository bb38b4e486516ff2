#!/usr/bin/env bash
# Extract standard cells with magic
set -euo pipefail

usage() {
    echo "usage: $0 sky130_fd_sc_hd|sky130_fd_sc_hdll OUTDIR CELL..." >&2
    exit 2
}

[ $# -ge 3 ] || usage
kit=$1
out=$2
shift 2
: "${PDK_ROOT:?PDK_ROOT is not set}"

# choose the kit files
case $kit in
sky130_fd_sc_hd)
    gds=$PDK_ROOT/sky130A/libs.ref/$kit/gds/$kit.gds
    schematic=$PDK_ROOT/sky130A/libs.ref/$kit/spice/$kit.spice
    ;;
sky130_fd_sc_hdll)
    gds=$PDK_ROOT/$kit/gds/$kit.gds
    schematic=$PDK_ROOT/$kit/cdl/$kit.cdl
    ;;
*)
    usage
    ;;
esac
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
for file in "$gds" "$schematic" "$rcfile"; do
    [ -f "$file" ] || { echo "extract.sh: missing $file" >&2; exit 1; }
done

# name the cells in full
cells=()
for cell in "$@"; do
    case $cell in
    "$kit"__*) cells+=("$cell") ;;
    *) cells+=("${kit}__$cell") ;;
    esac
done

mkdir -p "$out"
work=$(mktemp -d "${TMPDIR:-/tmp}/epoxy-extract.XXXXXX")
log=$work/magic.log

# run magic
export EPOXY_GDS=$gds EPOXY_SCHEMATIC=$schematic EPOXY_OUT=$out EPOXY_WORK=$work
export EPOXY_CELLS="${cells[*]}"
script=$(dirname "$0")/extract.tcl
if ! magic -dnull -noconsole -rcfile "$rcfile" "$script" </dev/null 2>&1 \
    | tee "$log" | grep --line-buffered '^extract: '; then
    echo "extract.sh: magic failed, log in $log" >&2
    exit 1
fi

# check every netlist
for cell in "${cells[@]}"; do
    netlist=$out/$cell.spice
    if ! grep -q '^X' "$netlist" 2>/dev/null; then
        echo "extract.sh: $netlist is missing or has no devices, log in $log" >&2
        exit 1
    fi
done

# write sa, sb and sd from the layout
python=${PYTHON_EXE:-python3}
for cell in "${cells[@]}"; do
    if ! "$python" "$(dirname "$0")/../klayout/lod.py" "$gds" "$cell" "$out/$cell.spice"; then
        echo "extract.sh: no length of diffusion for $cell" >&2
        exit 1
    fi
done
rm -rf "$work"
