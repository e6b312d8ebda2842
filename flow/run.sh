#!/usr/bin/env bash
# ============================================================================
# run.sh                   Mixer logic through the flow, timing and checks
# ============================================================================
# Synthesises, places and routes rtl/gadmora_mixer.sv with the stock flow in
# $FLOW_HOME on sky130hd, into build/flow. Prints slack_ns, the worst derated
# setup or hold slack at the slow and fast corners (flow/sta.tcl and the
# flow's final report), and violations, from the detailed route, its antenna
# check and KLayout's DRC. A missing or unreadable report exits non-zero.
set -euo pipefail
export TMPDIR=/tmp   # yosys-abc hangs on a long TMPDIR
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
cores=${FLOW_CORES:-2}
work=$root/build/flow
lib_dir=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
cell_models=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog

die() { echo "flow: $*" >&2; exit 1; }

for tool in make yosys openroad klayout iverilog vvp; do
  command -v "$tool" >/dev/null || die "$tool is not installed"
done
[ -f "$flow_home/Makefile" ] || die "no flow Makefile in $flow_home"
for lib in "$slow_lib" "$fast_lib"; do
  [ -f "$lib" ] || die "no Liberty $lib"
done

# fresh run each time
rm -rf "$work"
mkdir -p "$work"
flow() {
  make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" GADMORA_ROOT="$root" PDK_ROOT="$pdk_root" \
    SLOW_LIB_FILES="$slow_lib" FAST_LIB_FILES="$fast_lib" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores" "$@"
}
flow finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; die "the flow failed; see build/flow/flow.log"; }
flow drc > "$work/drc.log" 2>&1 || { tail -n 30 "$work/drc.log" >&2; die "KLayout DRC failed; see build/flow/drc.log"; }

results=$work/results/sky130hd/gadmora_mixer/base
reports=$work/reports/sky130hd/gadmora_mixer/base
logs=$work/logs/sky130hd/gadmora_mixer/base
for file in "$results/1_2_yosys.v" "$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef" \
            "$logs/5_2_route.json" "$logs/6_report.json" "$reports/6_drc_count.rpt"; do
  [ -s "$file" ] || die "missing or empty: ${file#$root/}"
done

# synthesised cells
echo "flow: synthesised cells: $(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' "$results/1_2_yosys.v" | sort | uniq -c | awk '{printf "%s x%s ", $2, $1}')"

# RTL against routed netlist
sed 's/^module gadmora_mixer\b/module gadmora_mixer_gates/' "$results/6_final.v" > "$work/gates.v"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$work/equiv.vvp" -s equiv_tb \
  flow/equiv_tb.sv rtl/gadmora_mixer.sv "$work/gates.v" \
  "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" > "$work/equiv.log" 2>&1 \
  || { cat "$work/equiv.log" >&2; die "the equivalence bench does not build"; }
vvp -n "$work/equiv.vvp" >> "$work/equiv.log" 2>&1 || die "the equivalence bench did not run"
mismatches=$(sed -n 's/^equivalence mismatches \([0-9]*\) of 8$/\1/p' "$work/equiv.log")
[ -n "$mismatches" ] || die "no equivalence summary in build/flow/equiv.log"
[ "$mismatches" = 0 ] || { grep '^mismatch' "$work/equiv.log" >&2; die "the routed netlist differs from the RTL"; }
echo "flow: routed netlist equals the RTL over all 8 inputs"

# derated slack per corner
worst=""
for corner in slow fast; do
  lib=$slow_lib; [ "$corner" = fast ] && lib=$fast_lib
  ODB=$results/6_final.odb SPEF=$results/6_final.spef LIBERTY=$lib SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log" >&2; die "timing at the $corner corner failed"; }
  for check in setup hold; do
    slack=$(sed -n "s/^${check}_slack \([-0-9.eE+]*\)$/\1/p" "$work/sta_$corner.log")
    [[ "$slack" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || die "no $check slack in build/flow/sta_$corner.log"
    echo "flow: $corner $check slack $slack ns"
    worst=$(python3 -c "import sys; print(min(float(v) for v in sys.argv[1:] if v))" "$slack" $worst)
  done
done

# the flow's own figures at both corners
flow_slack=$(python3 - "$logs/6_report.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(float(metrics["finish__timing__setup__ws"]), float(metrics["finish__timing__hold__ws"]))
PY
) || die "no worst slack in ${logs#$root/}/6_report.json"
echo "flow: the flow's own setup and hold slack $flow_slack ns"
worst=$(python3 -c "import sys; print(min(float(v) for v in sys.argv[1:]))" $worst $flow_slack)

# routing and rule violations
route=$(python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
listed = sum(line.lstrip().startswith("violation type") for line in open(sys.argv[2]))
print(max(int(drc), listed), int(antenna))
PY
) || die "unreadable detailed-route metrics or report"
read -r route antenna <<< "$route"
drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
[[ "$drc" =~ ^[0-9]+$ ]] || die "unreadable DRC count in ${reports#$root/}/6_drc_count.rpt"
echo "flow: detailed-route violations $route, antenna nets $antenna, KLayout DRC $drc"

echo "slack_ns = $worst"
echo "violations = $((route + antenna + drc))"
