#!/usr/bin/env bash
# Own stand-ins for two drawn checks that signoff cannot make on this bank (signoff/pending):
#   lvs  netgen matches the netlist that signoff simulates for fine_bank ($SIGNOFF_NETLIST, the
#        flattened Magic extraction with the kit's capacitor cells kept as devices), its
#        capacitors left out, against cells/fine_unit.spice and cells/fine_bank.spice; prints
#        lvs_mismatch, the number of fine_bank and fine_unit (from build/layout) whose circuits do
#        not match uniquely. Device sizes are not compared.
#   drc  Magic's full rules on the bank's GDS; markers of the kit cell's own via1 rule inside the
#        finger squares of the kit's capacitor cells are the kit's, every other marker is counted
#        in magic_drc_own_errors (layout/drc_classify.py).
# Works on build/layout from `make layout`, in $SIGNOFF_DIR when signoff runs it.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
lay="$root/build/layout"
out="${SIGNOFF_DIR:-$lay}"
magic=(magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
cap=sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
for f in fine_bank.gds fine_unit.flat.spice; do
  [[ -f "$lay/$f" ]] || { echo "own_checks: $lay/$f is missing (run make layout)" >&2; exit 1; }
done

netlist="${SIGNOFF_NETLIST:-$lay/fine_bank.flat.spice}"
[[ -f "$netlist" ]] || { echo "own_checks: $netlist is missing" >&2; exit 1; }

for check in ${1:-lvs drc}; do
case "$check" in
lvs)
  # the bank from the simulated netlist, the unit from its own flattened extraction
  python3 "$root/tools/flatten_netlist.py" "$netlist" fine_bank "$out/lvs_fine_bank.spice" --devices-only
  python3 "$root/tools/flatten_netlist.py" "$lay/fine_unit.flat.spice" fine_unit "$out/lvs_fine_unit.spice" \
    --devices-only
  cat "$root/cells/fine_unit.spice" "$root/cells/fine_bank.spice" > "$out/lvs_schematic.spice"
  mismatch=0
  for cell in fine_bank fine_unit; do
    (cd "$out" && netgen -batch lvs "lvs_$cell.spice $cell" "lvs_schematic.spice $cell" \
      "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "lvs_$cell.out" > "netgen_$cell.log" 2>&1)
    result=$(grep "^Final result" "$out/lvs_$cell.out" || true)
    [[ -n "$result" ]] || { echo "own_checks: netgen gave no result for $cell (see $out)" >&2; exit 1; }
    echo "netgen $cell: $result"
    [[ "$result" == *"Circuits match uniquely"* ]] || mismatch=$((mismatch + 1))
  done
  echo "lvs_mismatch = $mismatch"
  ;;
drc)
  (cd "$out" && "${magic[@]}" "$root/layout/drc_marks.tcl" "$lay/fine_bank.gds" fine_bank > drc_bank.log 2>&1)
  klayout -b -rd gds="$lay/fine_bank.gds" -rd cell=fine_bank -rd marks="$out/drc_bank.log" \
    -rd cap="$cap" -r "$root/layout/drc_classify.py"
  ;;
*)
  echo "usage: layout/own_checks.sh [lvs|drc]" >&2; exit 2 ;;
esac
done
