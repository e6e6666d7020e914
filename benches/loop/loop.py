#!/usr/bin/env python3
"""The loop bench: the whole ustapll loop as transistors, with the logic co-simulated, at one corner.

Run by signoff as a command bench (`signoff sim signoff/ustapll.toml loop --corner tt`, or `make loop CORNER=tt`).
It reads $SIGNOFF_HEADER (models, temperature, vdd of the corner) and $SIGNOFF_NETLIST (every leaf block), works in
$SIGNOFF_DIR, prints its figures as `name = number`, and exits non-zero when a simulation or a measurement fails.

What it shows: phase-error settling from a preset state. The loop starts with the codes that calibration would
have left (the band that band search picks, the reset gain and trim codes) and with the filter charged to the
control voltage that gives 930 MHz on that band's measured curve, and the reference is placed START_ERROR away
from the first channel edge. Acquisition from reset (bias start-up, band search by counting, pump trim, lock) is
the real-number model's cold-start row, not this bench's.

Steps:
1. The VCO at the corner (benches/vco/curves.py: one deck, the VCO with its bias, the divider's clock load and
   clk_buf into 100 fF): every band at the mid-window control voltage (half of vdd, where the preset ladder holds
   vctrl during band search), the band nearest 930 MHz as band search picks it (startpoint.pick_band), then that
   band's curve at VCTRL_POINTS, and the control voltage of 930 MHz on it (startpoint.vctrl_at).
2. The logic's d_cosim library, built from rtl/ with the start's codes as its reset values (ModeRst = 0, manual:
   no calibration; PresetCodeRst = 0: no ladder tap; BandRst = the band of step 1).
3. The operating point of the bias, the V2I and the four pump slices at en = 1 with the start's codes (a DC run).
4. Two start runs of the same deck with vctrl held by a source (start.inc), from a defined state: the divider,
   the phase selector and the PFDs (.ic on every flop's output and the divider cells' storage nodes), the logic's
   outputs on both sides of their kit buffers (startpoint.state_ic, startpoint.code_ic), each running the loop for
   6 reference cycles. Run A gives the VCO's frequency in the running loop over its cycles 3 to 6 (its real
   loads, the PFDs and the pump at work; about 0.3 % below the scan's at tt), the ring's rail there and the
   reference path's delay (the kit inverter); the control voltage is moved along the band's slope to 930 MHz.
   Run B, from that voltage, gives the first channel edge, which the main run, from the same state, repeats (the
   edge comes before the held vctrl or the reference could move it), and the frequency once more, which corrects
   the main run's control voltage (by much less than the first correction).
5. The main run: the same deck with the reference's first rising edge START_ERROR before that channel edge, for a
   count of reference cycles from the linear loop (startpoint.run_cycles: the end of the first hold that meets the
   lock criterion in the linear loop of the corner's Kvco, pump current and filter, times a margin; the hold is in
   that count once).
6. The measurements (ustapll.loopmeas) and the verdict (loopmeas.lock_decision):
   - over the last HOLD_CYCLES = 40 reference cycles the mean phase error (mean of the four channel edges minus the
     reference edge) is within 150 ps, the means of the two halves differ by at most 30 ps, and the VCO's mean
     frequency over the hold (least squares through the clk_out edges of the hold only) is within 0.1 % of
     930 MHz;
   - the start error at the first reference edge, from the PFDs (UP width minus DN width) and from the channels,
     is at least 1 ns in both and the two agree within 150 ps;
   - every pump slice fired both UP and DN in every hold cycle (no dead zone).
   Figures at lock (static_phase_error_ps, ref_spur_dbc, power_mw) are printed only when locked = 1. The spur is
   printed no lower than the method's floor measured on the same edges (loopmeas.spur_floor). power_mw is the
   core's supply (vcore: every analog block of pll_core, clk_buf into the PHY's 100 fF included) over the hold;
   the logic (co-simulated, no supply in ngspice), the reference's kit inverter and the logic's kit buffers (on the
   bench's supply vbench) are not in it.
7. The model from the same start (ustapll.rnm, scenario step, parameters measured here at the corner): settle and
   overshoot of the phase error against the transistors' (loopmeas.step_response), printed as
   settle_mismatch_pct and overshoot_mismatch_pct.

The start error: START_ERROR = +1.25 ns at the first reference edge (channels late), the same at every corner. The
logic's first two division periods run at its reset ratio 9 (its reset release is synchronised to clk_ref), which
moves the channels about 0.32 ns earlier each before the modulator's first value is used; the other sign
(-1.25 ns, which those periods enlarge to about -2 ns) was run once at tt and did not lock within 110 cycles
(benches/loop/README.md). The environment variable LOOP_START_ERROR_S (seconds) sets another start error for a
development run (`make sweeps`, benches/sweeps/run.py, runs -1.25 ns); unset, the bench runs +1.25 ns.

Every figure is from the schematic, except phase_sel's, which is drawn: its extracted netlist (C only). The run is noiseless: no jitter figure comes from it.
Integration: trap, at least 50 steps a VCO cycle, KLU, one thread.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches/vco"))

import numpy as np  # noqa: E402

import curves  # noqa: E402  (the VCO's frequency at (band, kvco, vctrl) points)
import startpoint  # noqa: E402  (band pick, control voltage, initial state, reference, cycle count)
from ustapll import loopmeas, wave  # noqa: E402

F_REF = startpoint.F_REF
RATIO = startpoint.RATIO
F_TARGET = startpoint.F_TARGET
T_REF = startpoint.T_REF
HOLD_CYCLES = 40
# LOOP_START_ERROR_S (seconds), when set, replaces the start error for a development run (the other sign, make
# sweeps: benches/sweeps/run.py); unset, the bench is unchanged.
START_ERROR = float(os.environ["LOOP_START_ERROR_S"]) if os.environ.get("LOOP_START_ERROR_S") else 1.25e-9
MIN_START_ERROR = 1.0e-9
START_AGREE = 150e-12
LOCK_WINDOW = 150e-12
DRIFT = 30e-12
FREQ_TOL = 1e-3
# The start band's curve: 0.3 to 1.5 V in 0.1 V steps (the model's curve axis; 930 MHz is interpolated over 0.1 V)
VCTRL_POINTS = tuple(round(0.3 + 0.1 * i, 2) for i in range(13))
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ["mmd.sp", "vco.sp", "pll_core.sp"]
DECK = Path(__file__).resolve().parent / "loop.sp"
CH = ["v(xcore.ch0)", "v(xcore.ch1)", "v(xcore.ch2)", "v(xcore.ch3)"]
UP = [f"v(xcore.up{i})" for i in range(4)]
DN = [f"v(xcore.dn{i})" for i in range(4)]


class BenchError(RuntimeError):
    """A simulation or measurement of the bench failed; the bench exits non-zero."""


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (make loop CORNER=tt)")
    return value


def run_ngspice(deck: Path, log: Path) -> str:
    """Run one ngspice deck in batch mode in its folder; fail on a non-zero exit or an error line. Its length is
    set by the deck's stop time (a count of cycles)."""
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    log.write_text(proc.stdout)
    bad = [line for line in proc.stdout.splitlines()
           if re.search(r"(^|\s)(error|Error|ERROR)\b|doAnalyses|Timestep too small|simulation\(s\) aborted|"
                        r"failed to load|[Cc]annot open|[Cc]ould not find", line)
           and "Warning" not in line]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or proc.stdout.splitlines()[-10:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {proc.returncode}); see {log}:\n{tail}")
    return proc.stdout


def spiceinit(folder: Path) -> None:
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def includes(header: Path, netlist: Path) -> list[str]:
    return ([f".include {header}", f".include {netlist}", f".include {KIT_CELLS}"] +
            [f".include {ROOT / 'analog' / name}" for name in LEVELS])


def code_bits(value: int, width: int) -> list[int]:
    return [(value >> i) & 1 for i in range(width)]


# ---------------------------------------------------------------------------------------------------------------
# 2. the logic's library with the start's reset codes
# ---------------------------------------------------------------------------------------------------------------

def cosim_params(band: int) -> str:
    """Verilator -G overrides of ustapll_logic's reset values for the start (rtl/ustapll_logic.sv)."""
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} is not a code 0..15")
    return (f"-GBandRst={band} -GKvcoRst={startpoint.KVCO} -GCptrimRst={startpoint.CPTRIM} -GModeRst=0 "
            "-GPresetCodeRst=0")


def build_cosim(folder: Path, band: int) -> Path:
    build = folder / "build"
    proc = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "cosim", f"BUILD={build}",
                           f"COSIM_PARAMS={cosim_params(band)}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "cosim.log").write_text(proc.stdout)
    lib = build / "cosim" / "ustapll_cosim.so"
    if proc.returncode != 0 or not lib.exists():
        raise BenchError(f"building the logic's d_cosim library failed; see {folder / 'cosim.log'}")
    return lib


# ---------------------------------------------------------------------------------------------------------------
# 3. the operating point of the bias, the V2I and the pump
# ---------------------------------------------------------------------------------------------------------------

# Nodes that the loop deck starts at their operating point: the bias's, the V2I's and the pump slices' own nodes
# and the reference lines between them (the ring's nodes are not: their operating point is not the oscillation's).
OP_NODE = re.compile(r"^(xcore\.(?:xbias|xcp[0-3]|xvco\.xv2i)\.[A-Za-z0-9_.]+|xcore\.ib_(?:v2i|cp[0-3]))$")


def operating_point(folder: Path, header: Path, netlist: Path, vdd: float, band: int,
                    vctrl: float) -> tuple[dict, float, float, float]:
    """Node voltages of the bias, the V2I's reference input and the four pump slices at en = 1 with the start's
    codes, the pump idle (up and dn low) and its output at the start's control voltage, under the loop deck's
    instance names (xcore...), for its .ic; and one slice's UP and DN currents at that voltage (A), from two more
    operating points with slice 0 steered UP and then DN into its own source, for the linear loop's count; and
    the ring's rail (vring) at the operating point, the first start run's initial value for it."""
    name = "start_op"
    lvl = {1: "hi", 0: "lo"}
    bits = ([lvl[b] for b in code_bits(band, 4)] + [lvl[b] for b in code_bits(startpoint.KVCO, 2)] +
            [lvl[b] for b in code_bits(startpoint.CPTRIM, 4)])
    body = [
        "* ustapll loop bench, step 3: the operating point of the start (written by benches/loop/loop.py)",
        *includes(header, netlist),
        f"vcore vdd 0 {vdd}",
        f"vhi hi 0 {vdd}",
        "vlo lo 0 0",
        f"vcp cp 0 {vctrl:.6g}",
        f"vcp0 cp0 0 {vctrl:.6g}",
        "* slice 0's steering inputs (idle: up and dn low), stepped by the .control section",
        "vup0 up0 0 0", f"vupb0 upb0 0 {vdd}", "vdn0 dn0 0 0", f"vdnb0 dnb0 0 {vdd}",
        ".subckt op_env vdd hi lo cp cp0 up0 upb0 dn0 dnb0 band0 band1 band2 band3 kvco0 kvco1 "
        "cptrim0 cptrim1 cptrim2 cptrim3",
        "xbias vdd 0 hi cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3 bias",
        "xvco vdd 0 cp ib_v2i kvco0 kvco1 band0 band1 band2 band3 ck ckb vco",
        "xcp0 vdd 0 ib_cp0 up0 upb0 dn0 dnb0 cp0 cp_slice",
        *[f"xcp{i} vdd 0 ib_cp{i} lo hi lo hi cp cp_slice" for i in range(1, 4)],
        ".ends op_env",
        f"xcore vdd hi lo cp cp0 up0 upb0 dn0 dnb0 {' '.join(bits)} op_env",
        ".control",
        "set num_threads=1",
        "op",
        f"print all > {name}.txt",
        f"alter vup0 dc = {vdd}", "alter vupb0 dc = 0",
        "op",
        "let i_up = i(vcp0)",
        "print i_up",
        "alter vup0 dc = 0", f"alter vupb0 dc = {vdd}", f"alter vdn0 dc = {vdd}", "alter vdnb0 dc = 0",
        "op",
        "let i_dn = -i(vcp0)",
        "print i_dn",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(body) + "\n")
    text = run_ngspice(deck, folder / f"{name}.log")
    values = {}
    for line in (folder / f"{name}.txt").read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and OP_NODE.match(parts[0].strip()):
            values[parts[0].strip()] = float(parts[1])
    needed = ["xcore.ib_v2i"] + [f"xcore.ib_cp{i}" for i in range(4)]
    missing = [n for n in needed if n not in values]
    if missing:
        raise BenchError(f"the start's operating point lacks {missing}; see {folder / name}.log")
    currents = {}
    for key in ("i_up", "i_dn"):
        found = re.findall(rf"^{key} = (\S+)", text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"the operating-point deck printed {key} {len(found)} times; see {folder / name}.log")
        currents[key] = float(found[0])
    vring = [float(line.split("=")[1]) for line in (folder / f"{name}.txt").read_text().splitlines()
             if line.split("=")[0].strip() == "xcore.xvco.vring"]
    if len(vring) != 1:
        raise BenchError(f"the start's operating point lacks the ring's rail xcore.xvco.vring; see {folder / name}.log")
    return values, currents["i_up"], currents["i_dn"], vring[0]


# ---------------------------------------------------------------------------------------------------------------
# 4-5. the loop deck's start include
# ---------------------------------------------------------------------------------------------------------------

def write_start(folder: Path, header: Path, netlist: Path, lib: Path, vdd: float, ic: dict, ref_source: str,
                t_stop: float, what: str, hold_vctrl: float | None = None) -> Path:
    """Copy loop.sp into `folder` and write its start.inc: models and cells, the logic's library, the reference
    source, the .ic and the .tran line (at least 50 steps a VCO cycle); for a start run, the source that holds
    vctrl (`hold_vctrl`)."""
    lines = [
        f"* start.inc of the loop deck: {what} (written by benches/loop/loop.py)",
        *includes(header, netlist),
        f".param vdd_v={vdd}",
        f'.model ulogic d_cosim simulation="{lib}" delay=1e-12',
        f"vrefsrc refsrc 0 {ref_source}",
        ".ic " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(ic.items())),
        f".tran {startpoint.MAX_STEP:.4g} {t_stop:.6g}",
    ]
    if hold_vctrl is not None:
        lines.append(f"vhold vctrl 0 dc {hold_vctrl:.6g}")
    (folder / "start.inc").write_text("\n".join(lines) + "\n")
    deck = folder / "loop.sp"
    shutil.copyfile(DECK, deck)
    return deck


def run_deck(folder: Path, what: str, **kw) -> tuple[wave.Wave, str]:
    deck = write_start(folder, what=what, **kw)
    text = run_ngspice(deck, folder / "loop.log")
    data = wave.read_wrdata(folder / "loop.txt")
    return data, text


def rising(data, col: str, vdd: float):
    return wave.find_edges(data.time, data[col], vdd / 2, 0.1 * vdd, "rising")


def falling(data, col: str, vdd: float):
    return wave.find_edges(data.time, data[col], vdd / 2, 0.1 * vdd, "falling")


def pfd_error_at(data, vdd: float, t_edge: float) -> float:
    """The four PFD slices' mean (UP width - DN width) at the reference edge t_edge: the error the pump acts on."""
    slices = [(rising(data, up, vdd), falling(data, up, vdd), rising(data, dn, vdd), falling(data, dn, vdd))
              for up, dn in zip(UP, DN)]
    return loopmeas.pfd_error(t_edge, slices, F_REF)


# ---------------------------------------------------------------------------------------------------------------
# 7. the model from the same start
# ---------------------------------------------------------------------------------------------------------------

def model_comparison(folder: Path, header: Path, netlist: Path, vdd: float, corner: str, band: int,
                     vctrl: float, kvco: float, t_ref0: float, t_fall0: float, e_tran: np.ndarray,
                     e_start: float) -> tuple[dict, list, tuple]:
    """Measure the model's parameters at the corner (benches/model/measure.py, the loop's subset: pump, PFD,
    filter, preset and delays), run the model's step scenario from the same start (the VCO as the start band's
    line through 930 MHz at the start's control voltage, with the slope that the two start runs measured in the
    running loop), and compare settling and overshoot (loopmeas.step_response, from the second reference edge
    on) with the transistors' per-cycle phase error. Returns the figures, the
    notes on any comparison that cannot be made (a transistor figure of zero has no relative difference; that
    row then has no figure and fails), and the model's (reference edge times, phase errors) for the plot."""
    sys.path.insert(0, str(ROOT / "benches/model"))
    import measure  # noqa: E402  (the model's parameters at the corner)
    from ustapll import rnm  # noqa: E402

    work = folder / "model"
    work.mkdir(exist_ok=True)
    params = measure.measure(header, netlist, work, vdd, corner, subset="loop")
    exe = rnm.build(work / "build", {"BandRst": str(band), "KvcoRst": str(startpoint.KVCO),
                                     "CptrimRst": str(startpoint.CPTRIM), "ModeRst": "0", "PresetCodeRst": "0",
                                     "RefStartsHigh": "1"})
    csv = work / "step.csv"
    rnm.run(exe, params, "step", csv, {"vctrl0_v": f"{vctrl:.6g}", "start_error_s": f"{e_start:.6g}",
                                       "t_ref0_s": f"{t_ref0:.6g}", "t_rst_s": "1.08e-9",
                                       "t_ref_fall0_s": f"{t_fall0:.6g}",
                                       "cycles": str(e_tran.size), "vco_f0_hz": f"{F_TARGET:.6g}",
                                       "vco_v0_v": f"{vctrl:.6g}", "vco_kvco_hz_per_v": f"{kvco:.6g}"})
    rows = np.genfromtxt(csv, delimiter=",", names=True)
    e_model = np.atleast_1d(np.asarray(rows["err_s"], dtype=float))
    if e_model.size < e_tran.size or not np.isfinite(e_model[:e_tran.size]).all():
        raise BenchError(f"the model gave {e_model.size} cycles (finite: {int(np.isfinite(e_model).sum())}), "
                         f"the transistors {e_tran.size}")
    t_model = np.atleast_1d(np.asarray(rows["t_ref_s"], dtype=float))[:e_tran.size]
    # From the second reference edge on, each against its own error there: in its first reference cycle the
    # transistor VCO still runs about 1 % fast from its start (the ring's nodes leave their operating point), which
    # the model, started at 930 MHz, has no parameter for.
    e_md = e_model[:e_tran.size]
    s_tr, o_tr = loopmeas.step_response(e_tran[1:], float(e_tran[1]))
    s_md, o_md = loopmeas.step_response(e_md[1:], float(e_md[1]))
    figures = {"model_start_phase_error_ps": e_model[0] * 1e12,
               "settle_cycles_transistors": s_tr, "settle_cycles_model": s_md,
               "overshoot_pct_transistors": o_tr, "overshoot_pct_model": o_md}
    notes = []
    for key, model, tran in (("settle_mismatch_pct", s_md, s_tr), ("overshoot_mismatch_pct", o_md, o_tr)):
        try:
            figures[key] = loopmeas.mismatch_pct(model, tran)
        except loopmeas.MeasError as error:      # the transistors' figure is zero: no relative difference
            notes.append(f"{key} is not given: {error}")
    return figures, notes, (t_model, e_model[:e_tran.size])


# ---------------------------------------------------------------------------------------------------------------
# 6. the printed verdict
# ---------------------------------------------------------------------------------------------------------------

def report(locked: bool, reasons: list[str], lock, start_pfd: float, start_ch: float, missing: int,
           spur, floor, power) -> list[str]:
    """The lines the bench prints for its verdict. The figures at lock (static_phase_error_ps, ref_spur_dbc,
    power_mw) appear only when locked; ref_spur_dbc is never below the method's floor."""
    lines = [f"note: not locked: {r}" for r in reasons]
    lines += [f"start_pfd_error_ps = {start_pfd * 1e12:.1f}",
              f"start_phase_error_ps = {start_ch * 1e12:.1f}",
              f"hold_mean_error_ps = {lock.mean_error * 1e12:.2f}",
              f"hold_half_difference_ps = {lock.half_difference * 1e12:.2f}",
              f"vco_freq_mhz = {lock.f_vco / 1e6:.4f}",
              f"pump_pulses_missing = {missing}",
              f"locked = {int(bool(locked))}"]
    if not locked:
        return lines + ["note: static_phase_error_ps, ref_spur_dbc and power_mw are figures at lock and are "
                        "not given"]
    if spur is None or floor is None or power is None:
        raise BenchError("a locked loop needs its spur, the spur method's floor and its power")
    lines += [f"ref_spur_measured_dbc = {spur.dbc:.2f}", f"ref_spur_floor_dbc = {floor.dbc:.2f}"]
    if spur.dbc < floor.dbc:
        lines.append("note: the spur reads below the method's floor; the floor is given as the figure")
    lines += [f"ref_spur_dbc = {max(spur.dbc, floor.dbc):.2f}",
              f"static_phase_error_ps = {abs(lock.mean_error) * 1e12:.2f}",
              f"power_mw = {power * 1e3:.3f}"]
    return lines


# ---------------------------------------------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------------------------------------------

def main() -> int:
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    spiceinit(folder)

    # 1. the VCO at the corner: the band that band search picks, and 930 MHz on its curve
    mid = 0.5 * vdd
    scan = curves.vco_points(header, netlist, folder, vdd, [(b, startpoint.KVCO, mid) for b in range(16)],
                             "vco_bands", cptrim=startpoint.CPTRIM)
    at_mid = {b: scan[(b, startpoint.KVCO, mid)]["f_hz"] for b in range(16)}
    band = startpoint.pick_band(at_mid, F_TARGET)
    curve = curves.vco_points(header, netlist, folder, vdd, [(band, startpoint.KVCO, v) for v in VCTRL_POINTS],
                              "vco_curve", cptrim=startpoint.CPTRIM)
    f_curve = [curve[(band, startpoint.KVCO, v)]["f_hz"] for v in VCTRL_POINTS]
    vctrl, kvco = startpoint.vctrl_at(VCTRL_POINTS, f_curve, F_TARGET)
    for b in range(16):
        print(f"vco_band{b}_mid_mhz = {at_mid[b] / 1e6:.2f}")
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # 2. the logic with the start's codes as its reset values
    lib = build_cosim(folder, band)

    # 3. the bias, V2I and pump at their operating point; the filter at the start's control voltage
    ic, i_up, i_dn, op_vring = operating_point(folder, header, netlist, vdd, band, vctrl)
    print(f"start_pump_up_ua = {i_up * 1e6:.3f}")
    print(f"start_pump_dn_ua = {i_dn * 1e6:.3f}")
    ic.update(startpoint.state_ic(vdd, vctrl))
    ic.update(startpoint.code_ic(vdd, band))

    # 4. two start runs: the loop deck with vctrl held by a source, the loop running for a few reference cycles.
    # Run A, at the scan's control voltage, gives the VCO's frequency in the running loop (its real loads, the PFDs
    # and the pump at work), the ring's rail there and the reference path's delay; the control voltage is moved
    # along the band's slope to 930 MHz. Run B, there, gives the first channel edge and the frequency again, and
    # the main run starts from the control voltage corrected once more.
    def start_run(what: str, hold: float):
        data, _ = run_deck(folder, header=header, netlist=netlist, lib=lib, vdd=vdd, ic=ic, hold_vctrl=hold,
                           ref_source=startpoint.reference_pwl(vdd, startpoint.RUN_REF, startpoint.RUN_CYCLES),
                           t_stop=startpoint.RUN_REF + (startpoint.RUN_CYCLES + 0.3) * T_REF, what=what)
        t_r = rising(data, "v(ref)", vdd)
        k0, k1 = startpoint.RUN_WINDOW
        if t_r.size <= k1:
            raise BenchError(f"{what}: {t_r.size} reference edges, {k1 + 1} needed")
        f = startpoint.window_frequency(rising(data, "v(clk_out)", vdd), t_r[k0], t_r[k1])
        vring = startpoint.window_mean(data.time, data["v(xcore.xvco.vring)"], t_r[k0], t_r[k1])
        return data, t_r, f, vring

    ic["xcore.xvco.vring"] = op_vring
    run_a, t_ref_a, f_a, vring_a = start_run("start run A: the VCO in the running loop, vctrl held", vctrl)
    t_fall0 = float(falling(run_a, "v(ref)", vdd)[0])       # ref's first falling edge at the PFDs
    path_delay = float(t_ref_a[0]) - startpoint.RUN_REF
    vctrl_b = startpoint.corrected_vctrl(vctrl, f_a, kvco)
    ic.update(startpoint.state_ic(vdd, vctrl_b))
    ic["xcore.xvco.vring"] = vring_a
    run_b, _, f_b, vring_b = start_run("start run B: the first channel edge, vctrl held", vctrl_b)
    t_ch1 = startpoint.first_channel_edge([rising(run_b, c, vdd) for c in CH])
    vctrl_main = startpoint.corrected_vctrl(vctrl_b, f_b, kvco)
    kvco_loop = startpoint.loop_kvco(vctrl, f_a, vctrl_b, f_b, kvco)
    ic.update(startpoint.state_ic(vdd, vctrl_main))
    ic["xcore.xvco.vring"] = vring_b
    t_ref0 = startpoint.first_reference_edge(t_ch1, START_ERROR, path_delay)
    print(f"start_run_a_vco_mhz = {f_a / 1e6:.3f}")
    print(f"start_run_b_vco_mhz = {f_b / 1e6:.3f}")
    print(f"start_vring_v = {vring_b:.4f}")
    print(f"start_vctrl_run_b_v = {vctrl_b:.4f}")
    print(f"start_vctrl_main_v = {vctrl_main:.4f}")
    print(f"start_kvco_running_loop_mhz_per_v = {kvco_loop / 1e6:.1f}")
    print(f"reference_path_delay_ps = {path_delay * 1e12:.1f}")
    print(f"start_first_channel_edge_ns = {t_ch1 * 1e9:.4f}")

    # 5. the main run
    icp = startpoint.pump_current(i_up, i_dn)
    cycles = startpoint.run_cycles(kvco, icp, START_ERROR, HOLD_CYCLES)
    print(f"run_cycles = {cycles}")
    data, text = run_deck(folder, header=header, netlist=netlist, lib=lib, vdd=vdd, ic=ic,
                          ref_source=startpoint.reference_pwl(vdd, t_ref0, cycles),
                          t_stop=t_ref0 + (cycles + 0.3) * T_REF, what=f"the main run, {cycles} reference cycles")
    m = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    if m:
        print(f"loop_sim_seconds = {float(m.group(1)):.1f}")

    # 6. measurements
    t_ref = rising(data, "v(ref)", vdd)
    t_ch = [rising(data, c, vdd) for c in CH]
    t_out = rising(data, "v(clk_out)", vdd)
    release = t_ref0 - 0.25 * T_REF
    cyc = loopmeas.measure_cycles(t_ref, t_ch, F_REF, release)
    t0, t1 = loopmeas.hold_window(cyc, HOLD_CYCLES)
    lock = loopmeas.lock_check(cyc, t_out, f_target=F_TARGET, hold=HOLD_CYCLES, window=LOCK_WINDOW, drift=DRIFT,
                               f_tol=FREQ_TOL)
    start_ch = loopmeas.start_phase_error(cyc, release)
    start_pfd = pfd_error_at(data, vdd, float(cyc.t[0]))
    hold_edges = t_ref[(t_ref >= t0 - 1e-12) & (t_ref <= t1 + 1e-12)]
    missing, sl, cy = loopmeas.pump_activity(hold_edges, [(rising(data, u, vdd), rising(data, d, vdd))
                                                          for u, d in zip(UP, DN)], F_REF)
    locked, reasons = loopmeas.lock_decision(lock, start_pfd, start_ch, missing, min_start=MIN_START_ERROR,
                                             agree=START_AGREE)
    spur = floor = power = None
    if locked:
        spur = loopmeas.ref_spur(t_out, t0, t1, F_REF)
        floor = loopmeas.spur_floor(t_out, t0, t1, F_REF)
        power = loopmeas.supply_power(data.time, data["i(vcore)"], vdd, t0, t1)
    for line in report(locked, reasons, lock, start_pfd, start_ch, missing, spur, floor, power):
        print(line)

    # 7. the model from the same start
    cmp_, cmp_notes, model_curve = model_comparison(folder, header, netlist, vdd, corner, band, vctrl_main, kvco_loop,
                                         t_ref0 + path_delay, t_fall0, cyc.e,
                                         start_ch)
    for key, value in cmp_.items():
        print(f"{key} = {value:.4g}")
    for note in cmp_notes:
        print(f"note: {note}")

    import plot_lock
    plot_lock.plot(data, folder / "lock-transient.png", corner=corner, release=release, f_ref=F_REF,
                   threshold=vdd / 2, channels=CH, model=model_curve)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, startpoint.StartError, curves.CurvesError, wave.WaveError, loopmeas.MeasError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
