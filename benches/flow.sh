#!/bin/sh
set -u
cd "$(dirname "$0")/.."
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build}/flow"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
slow_lib="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
fast_lib="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
rm -rf "$work"
mkdir -p "$work"

stop() {
  echo "flow: $1" >&2
  exit 1
}

[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || stop "Liberty files missing under $lib"

cat > "$work/config.mk" <<CONFIG
export DESIGN_NAME = rotep_ctrl
export DESIGN_NICKNAME = rotep_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/rotep_ctrl.sv
export SDC_FILE = $root/rtl/rotep_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1
CONFIG

# stock flow
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || stop "the flow failed, see $work/flow.log"

results="$work/results/sky130hd/rotep_ctrl/base"
logs="$work/logs/sky130hd/rotep_ctrl/base"
[ -f "$results/6_final.odb" ] && [ -f "$results/6_final.spef" ] || stop "no final database or SPEF in $results"

# the benches drive the analog top through the cells that the flow put on the outputs
python3 -m rotep.ports "$results/6_final.v" --out "$work/controller_ports.spice" || stop "no port cells from $results/6_final.v"
if ! cmp -s "$work/controller_ports.spice" "$root/benches/controller_ports.spice"; then
  diff "$root/benches/controller_ports.spice" "$work/controller_ports.spice" >&2
  stop "the routed controller's port cells differ from benches/controller_ports.spice: run make ports"
fi

# slack per corner from the routed design
cat > "$work/report.tcl" <<TCL
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner \$corner -max]
  set hold [sta::worst_slack -corner \$corner -min]
  puts "result \$corner [expr {min(\$setup, \$hold)}]"
}
check_antennas
puts "result antennas [ant::antenna_violation_count]"
TCL
openroad -exit -no_init "$work/report.tcl" > "$work/report.log" 2>&1 || stop "timing report failed, see $work/report.log"

python3 - "$work/report.log" "$logs/5_2_route.json" "$logs/6_report.json" <<'PY' || exit 1
import json
import sys

report, route, final = sys.argv[1:]
found = {}
for line in open(report):
    words = line.split()
    if len(words) == 3 and words[0] == "result":
        found[words[1]] = float(words[2])
for name in ("slow", "fast", "antennas"):
    if name not in found:
        sys.exit(f"flow: {name} missing from {report}")

metrics = {}
for path in (route, final):
    metrics.update(json.load(open(path)))
counted = ["detailedroute__route__drc_errors", "finish__timing__drv__max_slew",
           "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"]
for key in counted:
    if key not in metrics:
        sys.exit(f"flow: {key} missing from the flow's metrics")
violations = int(found["antennas"]) + sum(int(metrics[key]) for key in counted)

print(f"slack_slow_ns = {found['slow']:.3f}")
print(f"slack_fast_ns = {found['fast']:.3f}")
print(f"violations = {violations}")
PY
