#!/usr/bin/env bash
# Maps a design onto one fermata library with Yosys and ABC (map_adder.ys) and prints its cell
# count and area.
#
#   bash tests/cases/yosys_map.sh LIB [DESIGN]
#
# DESIGN is tests/cases/adder4.v unless given; its top is adder4. Exit 1 on a missing tool or
# file, a Yosys error or warning, a cell left unmapped, a proof that does not finish with success,
# or a time-out.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
fail() {
    echo "yosys_map: $*" >&2
    exit 1
}

[[ $# -eq 1 || $# -eq 2 ]] || fail "usage: yosys_map.sh LIB [DESIGN]"
lib=$1
design=${2:-$here/adder4.v}
[[ -f $lib ]] || fail "$lib is missing"
[[ -f $design ]] || fail "$design is missing"
command -v yosys >/dev/null || fail "yosys is missing"

work=$(mktemp -d /tmp/fermata_yosys_map.XXXXXX)
trap 'rm -rf "$work"' EXIT
cp "$lib" "$work/cells.lib"
cp "$design" "$work/design.v"
cp "$here/map_adder.ys" "$work/"

# ABC hangs with a long TMPDIR or without a terminal type.
status=0
(cd "$work" && TMPDIR=/tmp TERM=xterm timeout 600 yosys -q -l yosys.log -s map_adder.ys >/dev/null 2>&1) || status=$?
[[ $status -ne 124 ]] || fail "$lib: yosys timed out after 600 s"
[[ -f $work/yosys.log ]] || fail "$lib: yosys wrote no log (exit $status)"
if [[ $status -ne 0 ]]; then
    grep -E -m 5 "ERROR|Assert|error" "$work/yosys.log" >&2 || tail -n 5 "$work/yosys.log" >&2
    fail "$lib, $design: yosys failed (exit $status)"
fi

# The library has no buffer by design, so ABC's note of it is the one warning accepted.
warnings=$(grep -i "warning" "$work/yosys.log" | grep -v -F "ABC: Warnings: genlib library reader cannot detect the buffer gate." || true)
[[ -z $warnings ]] || fail "$lib, $design: yosys warns: $warnings"
grep -q "SAT proof finished - no model found: SUCCESS!" "$work/yosys.log" || fail "$lib: the equivalence proof did not succeed"

stat=$work/stat.txt
[[ -f $stat ]] || fail "$lib: stat -liberty wrote nothing"
cells=$(sed -n 's/^ *\([0-9][0-9]*\) *[0-9.Ee+-]* cells$/\1/p' "$stat")
area=$(sed -n "s/^ *Chip area for module '\\\\adder4': \([0-9.Ee+-]*\)$/\1/p" "$stat")
[[ -n $cells && -n $area ]] || fail "$lib: no cell count or chip area in stat -liberty: $(cat "$stat")"
echo "yosys_map: $lib: adder4 maps to $cells cells, area $area um^2 (stat -liberty), equivalent to its RTL"
