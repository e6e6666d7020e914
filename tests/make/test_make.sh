#!/usr/bin/env bash
# Checks of the Makefile's guards: an unknown corner, a missing tool or vlnggen script and a datasheet without its
# run's name or its sign-off run must each stop with a message and a non-zero exit. Prints 'N passed, N failed'
# and exits non-zero on any failure.
set -u
cd "$(dirname "$0")/../.."
pass=0; fail=0
expect_fail() {  # expect_fail NAME PATTERN COMMAND...
  local name=$1 pattern=$2; shift 2
  local out rc
  out=$("$@" 2>&1); rc=$?
  if [ $rc -ne 0 ] && grep -q -- "$pattern" <<<"$out"; then pass=$((pass+1)); echo "ok   $name"
  else fail=$((fail+1)); echo "FAIL $name (exit $rc): $out"; fi
}
expect_fail "unknown corner stops"        "unknown CORNER 'nokit'" make --no-print-directory check-corner CORNER=nokit
expect_fail "unknown corner stops loop"   "unknown CORNER 'xx'"   make --no-print-directory loop CORNER=xx
# A PATH without ngspice and verilator: the tool guard must name the missing tool.
bare=$(mktemp -d); for t in bash make sh env grep cat rm mkdir test; do p=$(command -v $t) && ln -s "$p" "$bare/$t"; done
expect_fail "missing ngspice stops"       "'ngspice' is missing" env PATH="$bare" make --no-print-directory tools
rm -rf "$bare"
# The cosim build runs ngspice with mk/rtl.mk's VLNGGEN: the guard must fail when that file is missing.
expect_fail "missing vlnggen stops"       "vlnggen script is missing" make --no-print-directory tools VLNGGEN=/nonexistent/scripts/vlnggen
# The datasheet names the run its figures come from: without RUN it stops before reading anything.
expect_fail "datasheet needs RUN"         "RUN is not set"        make --no-print-directory datasheet
# Without a sign-off run in the build folder it names the run to make.
nobuild=$(mktemp -d)
expect_fail "datasheet needs a sign-off run" "run \`signoff run signoff/ustapll.toml\`" make --no-print-directory datasheet RUN=test DATASHEET_BUILD="$nobuild"
rm -rf "$nobuild"
# The built block and model targets check their corner before they run anything.
expect_fail "unknown corner stops blocks" "unknown CORNER 'xx'"   make --no-print-directory blocks CORNER=xx
expect_fail "unknown corner stops model"  "unknown CORNER 'xx'"   make --no-print-directory model CORNER=xx
expect_fail "unknown corner stops layout" "unknown CORNER 'xx'"   make --no-print-directory layout CORNER=xx
expect_fail "unknown corner stops budget" "unknown CORNER 'xx'"   make --no-print-directory budget CORNER=xx
# The targets whose benches hold the drawn phase_sel draw it before they run (make -n, as if the layout script had
# changed, so that the drawing shows even where build/layout/ is up to date): Magic's line before signoff's.
expect_order() {  # expect_order NAME FIRST_PATTERN THEN_PATTERN COMMAND...
  local name=$1 first=$2 then=$3; shift 3
  local out a b
  out=$("$@" 2>&1)
  a=$(grep -n -m1 -- "$first" <<<"$out" | cut -d: -f1); b=$(grep -n -m1 -- "$then" <<<"$out" | cut -d: -f1)
  if [ -n "$a" ] && [ -n "$b" ] && [ "$a" -lt "$b" ]; then pass=$((pass+1)); echo "ok   $name"
  else fail=$((fail+1)); echo "FAIL $name (lines '${a:-none}' and '${b:-none}'): $out"; fi
}
for t in loop model budget; do
  expect_order "make -n $t draws phase_sel first" "magic .*layout/phase_sel.tcl" "signoff sim .* $t --corner tt" \
    make --no-print-directory -n -W layout/phase_sel.tcl $t CORNER=tt
done
# make sweeps draws phase_sel (signoff extracts it for the driver's netlist) before the driver starts, and builds no
# co-simulation library of its own: each loop run builds its own in its folder.
expect_order "make -n sweeps draws phase_sel first" "magic .*layout/phase_sel.tcl" "benches/sweeps/run.py" \
  make --no-print-directory -n -W layout/phase_sel.tcl sweeps
if make --no-print-directory -n -W rtl/ustapll_seq.sv sweeps 2>&1 | grep -q "top-module ustapll_cosim"; then
  fail=$((fail+1)); echo "FAIL make -n sweeps builds a co-simulation library that no run of it reads"
else pass=$((pass+1)); echo "ok   make -n sweeps builds no co-simulation library"; fi
expect_order "make -n loop builds the co-simulation library first" "vlnggen" "signoff sim .* loop --corner tt" \
  make --no-print-directory -n -W rtl/ustapll_seq.sv loop CORNER=tt
# Without PDK_ROOT the kit guard stops with its name.
expect_fail "missing PDK_ROOT stops"      "PDK_ROOT is not set"   env -u PDK_ROOT make --no-print-directory tools
# A known corner passes the guard (the guard itself must not reject everything).
if make --no-print-directory check-corner CORNER=ss >/dev/null 2>&1; then pass=$((pass+1)); echo "ok   known corner accepted"
else fail=$((fail+1)); echo "FAIL known corner rejected"; fi
echo "guards: $pass passed, $fail failed"
[ $fail -eq 0 ]
