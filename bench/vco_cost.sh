#!/usr/bin/env bash
# Cost of a simulated microsecond of the VCO
# Runs the vco bench's circuit at tt, VCTRL = 0.6 V, for 1 us on one thread with the KLU
# solver that signoff uses, once on the extracted netlist and once on the schematic netlist,
# and prints seconds per simulated us.
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/cost
mkdir -p "$work"
# run ngspice with the kit's own settings, as signoff does, on one thread
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit"; echo "set num_threads=1"; } > "$work/.spiceinit"

# extract the drawn VCO with signoff's own extraction
signoff extract signoff/pll.toml pll_vco > "$work/extract.txt"

circuit=$(sed -n '2,/^\.control/p' bench/vco.spice | sed '$d')
for view in extracted schematic; do
  case $view in
    extracted) netlist=$PWD/build/extracted/pll_vco.spice ;;
    schematic) netlist=$PWD/build/xschem/pll_vco.spice ;;
  esac
  cat > "$work/$view.sp" <<DECK
* VCO cost, $view netlist
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist
.options klu
.temp 27
.param vdd=1.2
$circuit
.control
alter vctrl dc = 0.6
tran 20p 1u
meas tran first when v(clk)=0.6 rise=20
meas tran last when v(clk)=0.6 rise=120
.endc
.end
DECK
  start=$(date +%s.%N)
  (cd "$work" && ngspice -b "$view.sp" > "$view.log" 2>&1)
  stop=$(date +%s.%N)
  frequency=$(awk '/^first/{first=$3} /^last/{last=$3} END{if (last > first) printf "%.1f", 100 / (last - first) / 1e6}' "$work/$view.log")
  [ -n "$frequency" ] || { echo "vco_cost: no frequency in $work/$view.log" >&2; exit 1; }
  echo "$view: $(echo "$stop - $start" | bc) s for 1 us at 20 ps maximum step, $frequency MHz"
done
