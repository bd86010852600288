#!/bin/bash
# Netlist the ilmota leaf schematics with xschem (default output folder build/xschem)
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
out=${1:-$root/build/xschem}

if [ -z "${PDK_ROOT:-}" ]; then
    echo "netlist.sh: PDK_ROOT is not set" >&2
    exit 1
fi
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
if [ ! -f "$rcfile" ]; then
    echo "netlist.sh: no xschemrc at $rcfile" >&2
    exit 1
fi
if ! command -v xschem >/dev/null; then
    echo "netlist.sh: xschem not found" >&2
    exit 1
fi

mkdir -p "$out"
out=$(cd "$out" && pwd)

# xschem keeps its state in $HOME/.xschem and can exit 1 without a netlist
# when that folder is missing, so it runs with a private, prepared home
home=$(mktemp -d)
trap 'rm -rf "$home"' EXIT
mkdir -p "$home/.xschem"

# subcircuit name and ports as the instantiating SPICE expects them
declare -A ports=(
    [ilmota_slice]="vdd vss inp inn o1p o1n outp outn sense vocm vbn vbnc vbp vbpc vbpo vbt vbe en enb scp scn cms sc p1 p2 pre"
    [ilmota_bias]="vdd vss ibias pd quarter vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3"
    [ilmota_bias_slice]="vdd vss vr vbn vbnc vbp vbpc vbpo vbt vbe en enb"
)

# one .subckt line per cell, continuation lines joined
check_subckt() {
    local file=$1 cell=$2
    local found
    found=$(awk '
        /^\+/ { line = line " " substr($0, 2); next }
        { if (line != "") print line; line = $0 }
        END { if (line != "") print line }
    ' "$file" | awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { $1 = $1; print }')
    if [ "$found" != ".subckt $cell ${ports[$cell]}" ]; then
        echo "netlist.sh: $file has no .subckt $cell with ports: ${ports[$cell]}" >&2
        echo "netlist.sh: found: ${found:-nothing}" >&2
        exit 1
    fi
}

# only comments and subcircuits, so the file can be included
check_includable() {
    local file=$1
    local stray
    stray=$(awk '
        /^[ \t]*$/ || /^\*/ { next }
        tolower($1) == ".subckt" { inside = 1; next }
        tolower($1) == ".ends" { inside = 0; next }
        !inside { print }
    ' "$file")
    if [ -n "$stray" ]; then
        echo "netlist.sh: $file has lines outside its subcircuits:" >&2
        echo "$stray" >&2
        exit 1
    fi
}

netlist() {
    local cell=$1
    shift
    local file=$out/$cell.spice
    rm -f "$file"
    (cd "$home" && HOME=$home xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$here" \
        -o "$out" "$here/$cell.sch") >"$home/$cell.log" 2>&1 || {
        cat "$home/$cell.log" >&2
        echo "netlist.sh: xschem failed on $cell.sch" >&2
        exit 1
    }
    if [ ! -s "$file" ]; then
        cat "$home/$cell.log" >&2
        echo "netlist.sh: no netlist written for $cell" >&2
        exit 1
    fi
    if grep -q "IS MISSING" "$file"; then
        grep "IS MISSING" "$file" >&2
        exit 1
    fi
    for subckt in "$cell" "$@"; do
        check_subckt "$file" "$subckt"
    done
    check_includable "$file"
    echo "$file"
}

netlist ilmota_slice
netlist ilmota_bias ilmota_bias_slice
