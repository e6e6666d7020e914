#!/usr/bin/env python3
"""The logic bench: the logic's self-checking bench around the real-number model, and its Icarus reset test.

Run by signoff as a command bench with no corner (`signoff sim signoff/ustapll.toml logic`), or by hand:
`build/venv/bin/python benches/logic/run.py [--dir FOLDER]` (default folder: $SIGNOFF_DIR, else
build/logic_bench). What it does, in order:

1. Builds benches/logic/tb_logic.sv with Verilator (--binary --timing): the logic (rtl/*.sv, the product's reset
   values: ModeRst = 3, band search and pump trim) inside the model's top pll_rnm (model/*.sv, the model's own
   bench model/tb_rnm.sv left out), its C++ at -O1 (OPT, as python/ustapll/rnm.py builds the model: the same
   figures and logs as at Verilator's default -Os, in less CPU time; see there).
2. Runs one case a speed bin, one that cannot succeed and five on the bench's own lead, each from a cold start
   (every filter node at 0 V) with the register writes of its N + alpha at step 1/4 and a restart (tb_logic.sv's
   header has the sequence and the checks):
     bin_8_00           K = 32, f = 0, MOD = 1   N + alpha = 8
     bin_9_33           K = 37, f = 1, MOD = 3   N + alpha = 9 + 1/3, with the disturbance and recalibration
     bin_10_67          K = 42, f = 2, MOD = 3   N + alpha = 10 + 2/3
     unreachable        K = 37, f = 1, MOD = 3   bands that cannot reach the target: cal_fail expected
     lead_good          9 + 1/3; from cal_done the logic's clk_div is the bench's lead (pll_rnm's hook) at the
                        reference's frequency, 4.0 ns before t_ref (inside the phase criterion): lock expected
     lead_fast_1000ppm  the same with the bench's lead 1000 ppm fast, and lead_slow_1000ppm 1000 ppm slow: never
                        lock through ACQ, the sequencer's recalibration, then lock again on the model's lead
     lead_late          the same with a static lead 0.5 ns after t_ref (outside the criterion's late edge)
     lead_early         the same with a static lead 5.5 ns before t_ref (0.5 ns before the reference's falling
                        edge: outside the criterion's early edge)
   The model's parameters: benches/logic/model_params_tt.txt (the three bins) and model_params_unreachable.txt
   (the same with every VCO curve halved), both written by benches/logic/make_params.py from the parameter file
   of one model bench run at tt (`signoff sim signoff/ustapll.toml model --corner tt`: the blocks' schematic
   measured at tt; the files' first lines name the run and its commit). They hold every key the model reads:
   the hold's measured resistances at the three taps, the PFD tables at three pump voltages, the present
   filter; no gain-code curves (the model bench measures none), so the model runs at the reset gain code, the
   only one these cases use.
3. Runs the Icarus reset test (tests/rtl/tb_reset_icarus.sv, iverilog -g2012 and vvp).

Figures printed (`name = number`): failures (the sum of every case's failed checks, plus one for a case or a test
that does not end with its summary), reset_unknown_outputs (the Icarus test's count), and each case's band,
cptrim, cal_cycles, lock_cycles, cal_vctrl_v, acq_cycles and ext_lock_edges as <figure>_<case> (-1 where a case
has none). Every figure is from the model (the logic's
RTL around the real-number model), not from transistors. Exits non-zero when a build or a run fails or a figure
is missing.
Why each run is as long as it is: no ngspice; each case waits for its events (cal_done or cal_fail, lock) only
until they happen, the limits (CalMax 3000, LockMax 1536 cycles: the lock detector's 1024-cycle window and 512
for the loop's phase to come into its criterion) bound a failure, and the holds that judge the lock are 1000
cycles (500 after the recalibration and for the unreachable case): tb_logic.sv's header. A case on the bench's
own lead runs through the sequencer's AcqCycles (2048) and a recalibration, about 7600 cycles in all. The bench
took 64 s of CPU (`time build/venv/bin/python benches/logic/run.py`, 64.0 s user, 4.4 s system, the machine
shared with other work), most of it the Verilator build of step 1 at -O1; before the five lead cases and the
1024-cycle window it took 152 s of CPU at -Os, the build and case bin_9_33 alone 122 / 107 / 74 s and
3.8 / 3.1 / 19.9 s at -Os / -O1 / -O0, the case's log the same at all three but for Verilator's own time lines.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
PARAMS = HERE / "model_params_tt.txt"
PARAMS_UNREACHABLE = HERE / "model_params_unreachable.txt"
OPT = "-O1"           # the C++ compiler's optimisation of the bench (Verilator's OPT_FAST, OPT_GLOBAL): step 1

CASES = [
    # name, K, f, MOD, parameter file, expect_fail, disturb, the bench's own lead (tb_logic.sv's +ext=)
    ("bin_8_00", 32, 0, 1, PARAMS, 0, 0, {}),
    ("bin_9_33", 37, 1, 3, PARAMS, 0, 1, {}),
    ("bin_10_67", 42, 2, 3, PARAMS, 0, 0, {}),
    ("unreachable", 37, 1, 3, PARAMS_UNREACHABLE, 1, 0, {}),
    ("lead_good", 37, 1, 3, PARAMS, 0, 0, {"ext": 2, "ext_ppm": 0, "ext_off_ns": -4.0}),
    ("lead_fast_1000ppm", 37, 1, 3, PARAMS, 0, 0, {"ext": 1, "ext_ppm": 1000, "ext_off_ns": -1.5}),
    ("lead_slow_1000ppm", 37, 1, 3, PARAMS, 0, 0, {"ext": 1, "ext_ppm": -1000, "ext_off_ns": -1.5}),
    ("lead_late", 37, 1, 3, PARAMS, 0, 0, {"ext": 1, "ext_ppm": 0, "ext_off_ns": 0.5}),
    ("lead_early", 37, 1, 3, PARAMS, 0, 0, {"ext": 1, "ext_ppm": 0, "ext_off_ns": -5.5}),
]
CASE_FIGURES = ("band", "cptrim", "cal_cycles", "lock_cycles", "cal_vctrl_v", "acq_cycles", "ext_lock_edges")

_FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.eE+-]+|nan|inf)\s*$")


from ustapll.benchenv import BenchError  # noqa: E402  (the benches' one error class)


def figures(text: str) -> dict[str, float]:
    """The `name = number` lines of a log (the last value of a name wins)."""
    out = {}
    for line in text.splitlines():
        m = _FIG.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run(cmd: list[str], cwd: Path, log: Path) -> tuple[int, str]:
    proc = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(proc.stdout)
    return proc.returncode, proc.stdout


def model_sources() -> list[Path]:
    model = ROOT / "model"
    pkg = model / "rnm_pkg.sv"
    if not pkg.exists():
        raise BenchError(f"{pkg} is missing: the model is not there")
    rest = sorted(p for p in model.glob("*.sv") if p.name not in ("rnm_pkg.sv", "tb_rnm.sv"))
    if not any(p.name == "pll_rnm.sv" for p in rest):
        raise BenchError("model/pll_rnm.sv is missing")
    return [pkg] + rest


def build(folder: Path) -> Path:
    verilator = shutil.which("verilator")
    if not verilator:
        raise BenchError("verilator is not on PATH")
    obj = folder / "obj_tb_logic"
    if obj.exists():
        shutil.rmtree(obj)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    cmd = [verilator, "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-MAKEFLAGS", f"OPT_FAST={OPT} OPT_GLOBAL={OPT}",
           "--top-module", "tb_logic", "--Mdir", str(obj), "-o", "tb_logic"] + \
          [str(p) for p in model_sources() + rtl + [HERE / "tb_logic.sv"]]
    rc, _ = run(cmd, folder, folder / "build.log")
    exe = obj / "tb_logic"
    if rc != 0 or not exe.exists():
        raise BenchError(f"the Verilator build of tb_logic failed; see {folder / 'build.log'}")
    return exe


def run_case(exe: Path, folder: Path, case: tuple) -> dict[str, float]:
    name, k, f, mod, params, expect_fail, disturb, ext = case
    if not params.exists():
        raise BenchError(f"{params} is missing (benches/logic/make_params.py writes it)")
    cmd = [str(exe), f"+params={params}", f"+k={k}", f"+frac={f}", f"+mod={mod}",
           f"+expect_fail={expect_fail}", f"+disturb={disturb}", f"+name={name}"] + \
          [f"+{key}={value}" for key, value in ext.items()]
    rc, text = run(cmd, folder, folder / f"{name}.log")
    for line in text.splitlines():
        if line.startswith("check FAILED") or line.startswith("%Error") or line.startswith("%Fatal"):
            print(line)
    if rc != 0:
        raise BenchError(f"case {name} exited with {rc}; see {folder / (name + '.log')}")
    figs = figures(text)
    if "failures" not in figs:
        raise BenchError(f"case {name} printed no `failures` line; see {folder / (name + '.log')}")
    return figs


def run_reset_test(folder: Path) -> float:
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise BenchError("iverilog or vvp is not on PATH")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    out = folder / "tb_reset.vvp"
    rc, _ = run([iverilog, "-g2012", "-o", str(out), "-s", "tb_reset_icarus"] +
                [str(p) for p in rtl] + [str(ROOT / "tests/rtl/tb_reset_icarus.sv")],
                folder, folder / "iverilog.log")
    if rc != 0:
        raise BenchError(f"iverilog failed; see {folder / 'iverilog.log'}")
    rc, text = run([vvp, "-n", str(out)], folder, folder / "reset_test.log")
    figs = figures(text)
    if "reset_unknown_outputs" not in figs:
        raise BenchError(f"the reset test printed no reset_unknown_outputs; see {folder / 'reset_test.log'}")
    summary = [line for line in text.splitlines() if re.match(r"^\d+ passed, \d+ failed$", line)]
    if not summary:
        raise BenchError(f"the reset test printed no summary; see {folder / 'reset_test.log'}")
    print(summary[-1])
    if rc != 0 and figs["reset_unknown_outputs"] == 0:
        # a failed check that is not an unknown output (the values after reset, say): a failure of the bench
        return -1.0
    return figs["reset_unknown_outputs"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the logic bench (see the module docstring)")
    ap.add_argument("--dir", type=Path, default=None, help="work folder (default $SIGNOFF_DIR or build/logic_bench)")
    args = ap.parse_args(argv)
    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        exe = build(folder)
        total = 0
        for case in CASES:
            figs = run_case(exe, folder, case)
            total += int(figs["failures"])
            for key in CASE_FIGURES:
                if key not in figs:
                    raise BenchError(f"case {case[0]} printed no {key}")
                print(f"{key}_{case[0]} = {figs[key]:g}")
            print(f"failures_{case[0]} = {int(figs['failures'])}")
        unknown = run_reset_test(folder)
        if unknown < 0:
            total += 1
            unknown = 0
    except BenchError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    print(f"reset_unknown_outputs = {int(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
