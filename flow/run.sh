#!/usr/bin/env bash
# The logic (top ustapll_logic, rtl/) through the stock OpenROAD flow on sky130hd: synthesis, floorplan,
# placement, clock tree, routing and the final report, from a clean work folder, then its figures from the
# flow's own reports (python/ustapll/flowreport.py). Runs from the project's root; every product goes to
# build/flow/ (FLOW_WORK); flow/power.tcl adds the power at the top speed bin. Exits non-zero when the flow fails or a report is missing or unreadable.
set -euo pipefail
cd "$(dirname "$0")/.."
work=${FLOW_WORK:-build/flow}
py=${PY:-build/venv/bin/python}
fail() { echo "error: $*" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow's Makefile"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "the kit's sky130_fd_sc_hd Liberty is missing"
for t in yosys openroad; do command -v $t >/dev/null || fail "the tool '$t' is missing from PATH"; done
[ -x "$py" ] || fail "$py is missing; run 'make setup'"
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
     FLOW_VARIANT=base finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "error: the flow failed; see $work/flow.log" >&2
  exit 1
fi
# The power in operation at the top speed bin, locked and calibrating (flow/power.tcl), from the final database.
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
     FLOW_VARIANT=base RUN_SCRIPT="$PWD/flow/power.tcl" RUN_LOG_NAME_STEM=power_top_bin run >"$work/power.log" 2>&1; then
  tail -n 40 "$work/power.log" >&2
  echo "error: the power report failed; see $work/power.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s, log $work/flow.log"
PYTHONPATH=python "$py" -m ustapll.flowreport "$work"
