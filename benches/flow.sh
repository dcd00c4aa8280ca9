#!/usr/bin/env bash
# savquad_logic through the stock OpenROAD flow, timed at the slow and fast corners on its own extraction
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
design=savquad_logic
libs=$FLOW_HOME/platforms/$platform/lib
rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Editing config.mk or the SDC re-runs nothing, so every run starts from an empty folder
rm -rf "$work"
mkdir -p "$work"
test -f "$rules" || fail "no OpenRCX rules at $rules"

# Flow
# Two threads, so that the flow leaves CI's other simulations their cores
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/make.log" 2>&1; then
    tail -n 20 "$work/make.log" >&2
    fail "the flow stopped, see $work/make.log"
fi

logs=$work/logs/$platform/$design/base
results=$work/results/$platform/$design/base
export ROUTED_ODB=$results/6_final.odb
export ROUTED_SPEF=$work/6_final.rcx.spef
export RCX_RULES_FILE=$rules
export LOGIC_SDC=$root/flow/constraint.sdc
test -s "$ROUTED_ODB" || fail "no routed database $ROUTED_ODB"

# Parasitics, once for both corners
openroad -no_init -exit "$root/flow/extract.tcl" > "$work/extract.log" 2>&1 \
    || fail "extraction failed, see $work/extract.log"
test -s "$ROUTED_SPEF" || fail "extraction wrote no SPEF"

# Slack, one session per corner
for corner in slow fast; do
    case $corner in
        slow) export CORNER_LIB=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) export CORNER_LIB=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
        || fail "timing at $corner failed, see $work/slack_$corner.log"
done

# Figures: worst slack over both corners, routing violations and the final report's electrical ones
python3 - "$work" "$logs/5_2_route.log" "$logs/6_report.json" <<'PYTHON'
import json
import re
import sys

work, route_log, report = sys.argv[1:]


def stop(message):
    sys.exit(f"flow: {message}")


slack = {}
for corner in ("slow", "fast"):
    try:
        text = open(f"{work}/slack_{corner}.log").read()
    except OSError as error:
        stop(f"cannot read the {corner} timing: {error}")
    for name in ("setup", "hold"):
        found = re.findall(rf"(?m)^{name}_slack_ns = (-?\d+\.\d+)$", text)
        if len(found) != 1:
            stop(f"no single {name} slack in slack_{corner}.log")
        slack.setdefault(name, []).append(float(found[0]))
        print(f"{name} slack at {corner}: {found[0]} ns")

try:
    counts = re.findall(r"Number of violations = (\d+)", open(route_log).read())
except OSError as error:
    stop(f"cannot read the router's log: {error}")
if not counts:
    stop(f"no violation count in {route_log}")
routing = int(counts[-1])

try:
    metrics = json.load(open(report))
except (OSError, ValueError) as error:
    stop(f"cannot read {report}: {error}")
electrical = {}
for check in ("max_fanout", "max_slew", "max_cap"):
    key = f"finish__timing__drv__{check}"
    if not isinstance(metrics.get(key), int):
        stop(f"no {key} in {report}")
    electrical[check] = metrics[key]
print(f"routing violations {routing}, " + ", ".join(f"{check} {count}" for check, count in electrical.items()))

print(f"setup_slack_ns = {min(slack['setup']):.4f}")
print(f"hold_slack_ns = {min(slack['hold']):.4f}")
print(f"violations = {routing + sum(electrical.values())}")
PYTHON
