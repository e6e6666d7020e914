#!/usr/bin/env python3
"""Write docs/datasheet.md from the last full sign-off run and the sources' own headers.

    python3 docs/datasheet.py --run "TEXT" [--build build] [--out docs/datasheet.md]     (make datasheet)

Reads, and fails (exit 1, naming the sign-off run that writes it) when any of them is missing or has no rows:
  build/signoff/ustapll/spec/table.md and values.csv, build/signoff/ustapll/report.json   (signoff run signoff/ustapll.toml)
  build/signoff/phase_sel/spec/table.md and values.csv, build/signoff/phase_sel/report.json (signoff run signoff/phase_sel.toml)
  signoff/ustapll.limits.toml (the corners), signoff/pending (what is open)
  the headers of analog/pll_core.sp (pins), rtl/ustapll_logic.sv (the logic's ports), rtl/ustapll_regs.sv
  (register map) and rtl/ustapll_seq.sv (modes and start-up sequence), quoted as they stand.
For the integrator's tables (integrator_sections) it reads as well, from the same run, the figures that the benches
printed (build/signoff/ustapll/spec/<bench>/<corner>/command.log: the loop's power, the flow's logic power, the
budget's jitter, the vco bench's duty cycle, the model bench's calibration at each speed bin), the speed bins' K, f
and MOD from the model bench (benches/model/model.py, BINS), the wire loads and the clk_out load from
analog/pll_core.sp's header, the bias's power-down figures from analog/bias.sp's header and the kit's process
corners from $PDK_ROOT (for the corners not covered). A figure that the run did not print is written "not in the
run" in its table; a garbled one fails.
--run names the run that made the figures (for instance "clean-clone CI of commit abc1234"); every figure
in the datasheet is that run's or a named source's. No figure is typed in here.
"""
import argparse
import ast
import csv
import os
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = {"schematic": "schematic", "layout": "extracted layout", "model": "model"}


class DatasheetError(Exception):
    pass


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise DatasheetError("missing or empty: %s" % path)
    return path.read_text()


def table_rows(text, path):
    """The rows of a signoff spec/table.md (header and rule dropped); each a list of cells."""
    lines = [ln for ln in text.splitlines() if ln.startswith("|")]
    if len(lines) < 3 or not lines[1].startswith("|---"):
        raise DatasheetError("no table in %s" % path)
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    rows = []
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(head):
            raise DatasheetError("a row of %s has %d cells, not %d: %s" % (path, len(cells), len(head), ln))
        rows.append(dict(zip(head, cells)))
    if not rows:
        raise DatasheetError("no rows in %s" % path)
    return rows


def values(text, path):
    """values.csv: row -> list of (where, value, unit, source)."""
    out = {}
    rd = csv.DictReader(text.splitlines())
    want = {"row", "where", "value", "unit", "netlist"}
    if rd.fieldnames is None or not want <= set(rd.fieldnames):
        raise DatasheetError("%s lacks the columns %s" % (path, ", ".join(sorted(want))))
    for r in rd:
        out.setdefault(r["row"], []).append((r["where"], r["value"], r["unit"], SOURCE.get(r["netlist"], r["netlist"])))
    if not out:
        raise DatasheetError("no values in %s" % path)
    return out


def header_block(path, start, stop):
    """The comment lines of a source file from the one matching `start` up to (not including) `stop`,
    with the comment marks removed."""
    text = need(path)
    lines = text.splitlines()
    a = next((i for i, ln in enumerate(lines) if re.search(start, ln)), None)
    if a is None:
        raise DatasheetError("%s has no line matching %r" % (path, start))
    b = next((i for i in range(a + 1, len(lines)) if re.search(stop, lines[i])), None)
    if b is None:
        raise DatasheetError("%s has no line matching %r after %r" % (path, stop, start))
    return "\n".join(re.sub(r"^(//|\*) ?", "", ln) for ln in lines[a:b])


def spec_section(rows, vals):
    out = ["| Row | Limit | Worst | Unit | Where | Status | Every corner (source) |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        per = "; ".join("%s %s (%s)" % (w, v, s) for w, v, _, s in vals.get(r.get("_name", ""), []))
        out.append("| %s | %s | %s | %s | %s | %s | %s |" % (r["Row"], r["Limit"], r["Worst"], r["Unit"], r["Where"],
                                                         r["Status"], per or "not measured"))
    return "\n".join(out)


def config_specs(cfg_path, root=None):
    """Every [[spec]] row of a sign-off configuration: its own and those of the files it includes (paths from the
    project's root, as signoff reads them), in that order. DatasheetError on a missing or unreadable file."""
    root = Path(root) if root is not None else ROOT
    cfg = tomllib.loads(need(Path(cfg_path)))
    inc = cfg.get("include", [])
    inc = [inc] if isinstance(inc, str) else list(inc)
    specs = list(cfg.get("spec", []))
    for name in inc:
        specs += tomllib.loads(need(root / name)).get("spec", [])
    return specs


def attach_names(rows, vals, limits):
    """Give each table row its spec name (values.csv names rows by name, table.md by their words)."""
    about = {s["about"]: s["name"] for s in limits.get("spec", []) if "about" in s}
    for r in rows:
        r["_name"] = about.get(r["Row"], "")
    return rows


# ---------------------------------------------------------------------------------------------- the integrator's
NOT_IN_RUN = "not in the run"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def bench_logs(spec_dir, bench):
    """{run folder: {name: value}} of every `name = number` line that the bench printed in the run
    (spec/<bench>/<folder>/command.log); {} when the bench has no folder in the run. A figure line whose value is
    not a number fails."""
    out = {}
    d = Path(spec_dir) / bench
    if not d.is_dir():
        return out
    for log in sorted(d.glob("*/command.log")):
        figs = {}
        for ln in log.read_text().splitlines():
            m = FIGURE_LINE.match(ln)
            if not m:
                continue
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DatasheetError("%s: the figure line %r is not a number" % (log, ln)) from None
        out[log.parent.name] = figs
    return out


BIN_NOTE = re.compile(r"^note: speed bin N \+ alpha = (\S+) \(([0-9.]+) MHz\): band (\d+), cptrim (\d+), "
                      r"cal_done (\d), cal_fail (\d)")


def model_bins(text, path="model log"):
    """The model bench's speed bins in its printed order: [{"name", "mhz", "band", "cptrim", "cal_done",
    "cal_fail", and each `name = number` printed after the bin's note up to the next}]."""
    bins = []
    for ln in text.splitlines():
        m = BIN_NOTE.match(ln)
        if m:
            bins.append({"name": m.group(1), "mhz": float(m.group(2)), "band": int(m.group(3)),
                         "cptrim": int(m.group(4)), "cal_done": int(m.group(5)), "cal_fail": int(m.group(6))})
            continue
        f = FIGURE_LINE.match(ln)
        if f and bins:
            try:
                bins[-1].setdefault(f.group(1), float(f.group(2)))
            except ValueError:
                raise DatasheetError("%s: the figure line %r is not a number" % (path, ln)) from None
    return bins


def speed_bins(path):
    """The model bench's BINS (name, K, f, MOD) from its source text, without running it."""
    tree = ast.parse(need(path))
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(isinstance(t, ast.Name) and t.id == "BINS" for t in node.targets):
            bins = ast.literal_eval(node.value)
            if not bins or any(len(b) != 4 or not all(isinstance(x, int) for x in b[1:]) for b in bins):
                raise DatasheetError("%s: BINS is not a list of (name, K, f, MOD)" % path)
            return [tuple(b) for b in bins]
    raise DatasheetError("%s has no BINS" % path)


def header_figure(text, pattern, path):
    """The first group of `pattern` in a header's text; fails when it is not there."""
    m = re.search(pattern, text, re.S)
    if not m:
        raise DatasheetError("%s: no match for %r" % (path, pattern))
    return m.group(1)


def fmt(value, spec="%.4g"):
    return NOT_IN_RUN if value is None else spec % value


def pick(figs, *keys):
    """The first of `keys` in figs, or None."""
    for k in keys:
        if k in figs:
            return figs[k]
    return None


def corner_folders(logs, corner):
    """The run folders of one corner (tt, tt_temp_-40, ...), in order."""
    return [k for k in logs if k == corner or k.startswith(corner + "_")]


def integrator_sections(b, lim, run, pdk_root=None):
    """The datasheet's sections for the integrator of the hard IP, from the run in build folder `b` and the
    named sources (module text)."""
    spec = Path(b) / "signoff/ustapll/spec"
    corners = lim.get("corner", [])
    if not corners:
        raise DatasheetError("the limits name no corner")
    names = [c["name"] for c in corners]
    loop, flow, budget = bench_logs(spec, "loop"), bench_logs(spec, "flow"), bench_logs(spec, "budget")
    vco, model = bench_logs(spec, "vco"), bench_logs(spec, "model")
    core = need(ROOT / "analog/pll_core.sp")
    bias = need(ROOT / "analog/bias.sp")
    regs = need(ROOT / "rtl/ustapll_regs.sv")
    ref_w = header_figure(core, r"ref (\d+(?:\.\d+)?) fF \(spread to four PFD slices\)", "analog/pll_core.sp")
    out_w = header_figure(core, r"clk_out (\d+(?:\.\d+)?) fF \(buffer to the pin", "analog/pll_core.sp")
    phy = header_figure(core, r"the PHY's (\d+(?:\.\d+)?) fF", "analog/pll_core.sp")
    vmin, vmax = min(c["vdd"] for c in corners), max(c["vdd"] for c in corners)
    tmin, tmax = min(c["temp"] for c in corners), max(c["temp"] for c in corners)
    t = []
    t += ["## For the integrator", "",
          "What a PHY integrator needs beyond the rows above, from the same run (%s) where it printed the figure, "
          "else from the source named in the table; \"%s\" where neither gives it." % (run, NOT_IN_RUN), "",
          "### Pins of the hard IP", "",
          "The logic (rtl/ustapll_logic.sv) and the analog core (analog/pll_core.sp) joined as the loop bench joins "
          "them: ratio, sel, band, kvco, cptrim, preset, en and fbyp go from the logic's kit buffers to the core, "
          "lead back to clk_div and clk_div_b. The pins below are the rest. Digital levels are full-swing CMOS, "
          "0 to vdd.", "",
          "| Pin | Direction | Level and timing | Load or drive | Source |", "|---|---|---|---|---|",
          "| vdd, vss | supply | %.2f to %.2f V (the corners' supplies) | the power table below | "
          "signoff/ustapll.limits.toml |" % (vmin, vmax),
          "| ref: clk_ref, clk_ref_b, clk_ref_p and the four PFD slices' ref | in | the reference (the "
          "specification's frequency plan), full-swing CMOS; the chip brings it to all of them at the same time | "
          "four PFD inputs and %s fF of wire in the core; the logic's three pins: %s | analog/pll_core.sp, "
          "rtl/ustapll_logic.sv |" % (ref_w, NOT_IN_RUN),
          "| rst_n | in | asynchronous, active low (start-up order below) | %s (a pin of the routed logic) | "
          "rtl/ustapll_logic.sv |" % NOT_IN_RUN,
          "| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | sampled at the falling edge of clk_ref (write timing "
          "below) | %s | rtl/ustapll_regs.sv |" % NOT_IN_RUN,
          "| clk_out | out | full-swing CMOS from clk_buf, the output range of the specification's frequency plan "
          "(the speed bins below); duty cycle below | drives the PHY's %s fF, as every bench loads it, through %s fF "
          "of wire | analog/pll_core.sp |" % (phy, out_w),
          "| lock, lol, cal_done, cal_fail, ratio_sat | out | CMOS, flops on the rising edge of clk_ref (each pin "
          "changes half a reference cycle after its domain's falling edge) | drive: the routed logic's kit cells, "
          "%s | rtl/ustapll_logic.sv |" % NOT_IN_RUN,
          "| vctrl | out, observation only | analog, the loop filter's output; at lock within the window of the "
          "row Control voltage at lock (above) | any load adds to the filter's: %s | analog/pll_core.sp |"
          % NOT_IN_RUN, ""]

    # power
    t += ["### Power", "",
          "The core's supply at lock is the loop bench's power_mw (every analog block of pll_core and clk_buf into "
          "the PHY's load, at the loop bench's speed bin and start codes at that corner (its header); transistors, "
          "schematic, phase_sel extracted). The logic's is its flow bench's power_locked_<corner>_mw (the routed "
          "logic locked at the top speed bin, every pin's activity from its simulation) and power_cal_<corner>_mw "
          "(calibrating, the tool's default activity) at the kit's Liberty corners, which are not the analog "
          "corners: the logic's share is design arithmetic on the nearest pair, locked logic / (core + locked "
          "logic), and is not given where no Liberty corner is near.", "",
          "| Corner | Core at lock (mW) | Logic, locked (mW) | Logic, calibrating (mW) | Logic's share at lock (%) |",
          "|---|---|---|---|---|"]
    fl = flow.get("tt", {}) if flow else {}
    lib = sorted({k[len("power_locked_"):-len("_mw")] for k in fl if k.startswith("power_locked_")
                  and not k.startswith("power_locked_default_")})
    near = {"ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
    for c in corners:
        p_core = loop.get(c["name"], {}).get("power_mw")
        lc = near.get(c["name"]) if near.get(c["name"]) in lib else None
        p_log = fl.get("power_locked_%s_mw" % lc) if lc else None
        p_cal = fl.get("power_cal_%s_mw" % lc) if lc else None
        share = ("%.1f (design arithmetic, %s with %s)" % (100 * p_log / (p_core + p_log), c["name"], lc)
                 if p_core is not None and p_log is not None else NOT_IN_RUN)
        t.append("| %s (%s, %.2f V, %g C) | %s | %s | %s | %s |" % (
            c["name"], c["process"], c["vdd"], c["temp"], fmt(p_core), "%s at %s" % (fmt(p_log), lc) if lc
            else NOT_IN_RUN, "%s at %s" % (fmt(p_cal), lc) if lc else NOT_IN_RUN, share))
    for lc in lib:
        if lc not in near.values():
            t.append("| (Liberty corner %s alone) | %s | %s | %s | no analog corner near |" % (
                lc, NOT_IN_RUN, fmt(fl.get("power_locked_%s_mw" % lc)), fmt(fl.get("power_cal_%s_mw" % lc))))
    pd = header_figure(bias, r"\*   en = 0 \(27 C\): (.*?\(ff\)\.)", "analog/bias.sp")
    t += ["", "Power-down (en = 0: ctrl bit 3, Register map above): the whole IP's current is %s (no bench runs it with en = 0). The bias "
          "alone, from its own bench (analog/bias.sp's header, schematic, 27 C): %s After en returns to 1, write restart "
          "(ctrl bit 7). The sequencer does not read en. A lock lost while en = 0 starts a recalibration at once, with "
          "the bias off, and that recalibration can end in FAIL (cal_fail = 1)." % (
              NOT_IN_RUN, " ".join(pd.replace("*", " ").split())), ""]

    # start-up and write timing
    reset = header_block(ROOT / "rtl/ustapll_logic.sv", r"^// Reset \(asynchronous", r"^//\s*Manual mode")
    port = header_block(ROOT / "rtl/ustapll_regs.sv", r"^// Port:", r"^// The look-ahead")
    t += ["### Start-up order and the register port's write timing", "",
          "1. vdd at its level. No source states a ramp or an order against the reference, and no bench ramps the "
          "supply (every bench starts with vdd at its value): the ramp is %s." % NOT_IN_RUN,
          "2. ref running, with rst_n held low: rst_n's release is synchronised to clk_ref (quoted below), so the "
          "reference must run for the logic to leave reset.",
          "3. rst_n high: the calibration (modes 1 to 3) runs its counts from the synchronised release (Start-up "
          "sequence above) and the loop then acquires; the lock time of each speed bin is in the frequency plan "
          "below.", "", "```", reset, port, "```", ""]

    # registers
    if "There is no read port" not in regs:
        raise DatasheetError("rtl/ustapll_regs.sv no longer says 'There is no read port': say which registers "
                             "are read-only in docs/datasheet.py")
    t += ["### Read-only registers", "",
          "None: the register block has no read port (rtl/ustapll_regs.sv: \"There is no read port.\"); every "
          "register of the map is write-only. What the chip can read is on pins: lock, lol, cal_done, cal_fail "
          "and ratio_sat (read-only outputs).", ""]

    # frequency plan
    bins = speed_bins(ROOT / "benches/model/model.py")
    mlog = {}
    for c in names:
        f = spec / "model" / c / "command.log"
        mlog[c] = {x["name"]: x for x in model_bins(f.read_text(), f)} if f.is_file() else {}
    t += ["### Frequency plan", "",
          "At step 1/4 (ctrl bit 0 = 1) N + alpha = (K + f/MOD)/4 (Register map above; design arithmetic). K, f "
          "and MOD of each bin are the model bench's (benches/model/model.py, BINS); the output frequency, the "
          "band, the trim code, the control voltage, the bandwidth and the lock time from reset are its run's at "
          "each corner (model around the logic, schematic parameters).", "",
          "| Bin | K (0x0) | f (0x1, 0x2) | MOD (0x3, 0x4) | N + alpha | f_out (MHz) | "
          + " | ".join("%s: band, cptrim, vctrl (V), bandwidth (MHz), lock (us)" % c for c in names) + " |",
          "|" + "---|" * (6 + len(names))]
    for name, k, f, mod in bins:
        na = (k + f / mod) / 4
        cells = []
        for c in names:
            x = mlog[c].get(name)
            cells.append(NOT_IN_RUN if x is None else "%d, %d, %s, %s, %s" % (
                x["band"], x["cptrim"], fmt(x.get("cal_vctrl_v")), fmt(x.get("bw_mhz")), fmt(x.get("lock_time_us"))))
        mhz = next((mlog[c][name]["mhz"] for c in names if name in mlog[c]), None)
        t.append("| %s | %d | %d | %d | %.4f | %s | %s |" % (name, k, f, mod, na, fmt(mhz, "%.1f"),
                                                           " | ".join(cells)))
    t.append("")

    # jitter and duty
    t += ["### Jitter and duty cycle", "",
          "Jitter: the jitter budget's estimate at the specification's jitter condition (N + alpha = 9.3, "
          "signoff/ustapll.limits.toml; .noise and impulse sensitivities through the model's loop, not a "
          "simulation of a noisy loop), at the trim code with the largest jitter. Duty cycle: the vco bench's "
          "clk_out into the PHY's load, the least and greatest over every band at the points that its rows read "
          "(benches/vco/vco_bench.py), at both temperature ends of the corner (schematic); at lock it is %s."
          % NOT_IN_RUN, "",
          "| Corner | Integrated 10 kHz..50 MHz (ps rms) | Period (ps rms) | Cycle-to-cycle (ps rms) | "
          "Duty cycle (%) |", "|---|---|---|---|---|"]
    for c in names:
        bj = budget.get(c, {})
        duty = []
        for folder in corner_folders(vco, c):
            v = vco[folder]
            if "duty_min_pct" in v and "duty_max_pct" in v:
                duty.append("%.2f..%.2f at %s" % (v["duty_min_pct"], v["duty_max_pct"],
                                                  folder[len(c) + 1:].replace("temp_", "") + " C"))
        t.append("| %s | %s | %s | %s | %s |" % (c, fmt(bj.get("jitter_ps")), fmt(bj.get("period_jitter_ps")),
                                               fmt(bj.get("cc_jitter_ps")), "; ".join(duty) or NOT_IN_RUN))
    t.append("")

    # corners not covered
    procs = []
    pdk = pdk_root or os.environ.get("PDK_ROOT")
    if pdk and (Path(pdk) / "sky130A/libs.tech/ngspice/corners").is_dir():
        procs = sorted(p.stem for p in (Path(pdk) / "sky130A/libs.tech/ngspice/corners").glob("*.spice"))
    ran = {}
    for bench in ("vco", "pump", "model", "loop", "budget"):
        folders = sorted({f.split("_")[0] + (" at " + f.split("temp_")[1] + " C" if "temp_" in f else "")
                          for f in bench_logs(spec, bench)})
        ran[bench] = ", ".join(folders) or "none"
    nums = [int(m.group(1)) for m in (re.search(r"_sample_(\d+)$", f) for f in bench_logs(spec, "pump")) if m]
    samples = max(nums) if nums else NOT_IN_RUN
    used = {c["process"] for c in corners}
    other = [p for p in procs if p in ("tt", "ss", "ff", "sf", "fs") and p not in used]
    t += ["### Corners not covered", "",
          "The run covers the specification's corners, %s, and nothing between or beside them:" % "; ".join(
              "%s (%s, %.2f V, %g C)" % (c["name"], c["process"], c["vdd"], c["temp"]) for c in corners), "",
          "- Process: %s of the kit's corners (%s) are run by no bench." % (
              " and ".join(other) if other else "none", "$PDK_ROOT/sky130A/libs.tech/ngspice/corners" if procs
              else "the kit's corners could not be listed: PDK_ROOT is not set"),
          "- Supply and temperature: every bench but the vco bench runs each process corner at its one supply and "
          "temperature; the vco bench runs each at both ends, %g and %g C, at the corner's supply. No bench runs "
          "the loop, the model, the pump or the budget at ss %g C or ff %g C, and none runs any block at tt %.2f or "
          "%.2f V." % (tmin, tmax, tmin, tmax, vmin, vmax),
          "- What each bench ran in this run: " + "; ".join("%s: %s" % kv for kv in ran.items()) + ".",
          "- The logic is timed and its power taken at the kit's Liberty corners (%s), not at the analog "
          "corners." % (", ".join(lib) or NOT_IN_RUN),
          "- Layout: only phase_sel is drawn and simulated extracted (C only); every other block is its "
          "schematic with estimated wire loads. Mismatch: the pump bench's %s samples at each corner and vctrl, "
          "the budget's sets (its notes); every other figure is of nominal devices." % samples, ""]
    return t


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="the run that made the figures")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--out", default=str(ROOT / "docs/datasheet.md"))
    a = ap.parse_args(argv)
    b = Path(a.build)
    try:
        parts = {}
        for cfg in ("ustapll", "phase_sel"):
            d = b / "signoff" / cfg
            try:
                rows = table_rows(need(d / "spec/table.md"), d / "spec/table.md")
                vals = values(need(d / "spec/values.csv"), d / "spec/values.csv")
                rep = json.loads(need(d / "report.json"))
            except DatasheetError as e:
                raise DatasheetError("%s: run `signoff run signoff/%s.toml` (or bash .ci/run, which runs both "
                                     "configurations) first" % (e, cfg)) from None
            lim = tomllib.loads(need(ROOT / "signoff" / ("%s.limits.toml" % cfg)))
            # the rows' names from every [[spec]] of the configuration: the locked limits' and the project's own
            named = {"spec": config_specs(ROOT / "signoff" / ("%s.toml" % cfg))}
            parts[cfg] = (attach_names(rows, vals, named), vals, rep, lim)
        integ = integrator_sections(b, parts["ustapll"][3], a.run)
        pending = need(ROOT / "signoff/pending")
        pins = header_block(ROOT / "analog/pll_core.sp", r"^\* Pins:", r"^\* Wire loads")
        ports = header_block(ROOT / "rtl/ustapll_logic.sv", r"^module ustapll_logic", r"^\);")
        regmap = header_block(ROOT / "rtl/ustapll_regs.sv", r"Register map", r"^`timescale")
        modes = header_block(ROOT / "rtl/ustapll_seq.sv", r"^// Modes", r"^// Counting")
        seq = header_block(ROOT / "rtl/ustapll_seq.sv", r"^// Sequence", r"^`timescale|^module")
    except (DatasheetError, ValueError, SyntaxError, OSError, tomllib.TOMLDecodeError) as e:
        print("datasheet: %s" % e, file=sys.stderr)
        return 1

    rows_u, vals_u, rep_u, lim_u = parts["ustapll"]
    rows_p, vals_p, rep_p, _ = parts["phase_sel"]
    corners = "; ".join("%s: %s, %.2f V, %g C%s" % (c["name"], c["process"], c["vdd"], c["temp"],
                        (", R and C " + c["res"]) if "res" in c else "") for c in lim_u.get("corner", []))
    fig_p = rep_p.get("figures", {})
    plots = sorted(p.name for p in (ROOT / "docs/plots").glob("*.png"))
    open_rows = [ln for ln in pending.splitlines() if ln.strip() and not ln.startswith("#")]
    text = [
        "<!-- Generated by docs/datasheet.py (make datasheet); do not edit by hand. -->",
        "<!-- Figures: %s; verdicts: ustapll %s, phase_sel %s. -->" % (a.run, rep_u.get("verdict"), rep_p.get("verdict")),
        "",
        "# ustapll datasheet",
        "",
        "Fractional-N clock synthesizer with space-time averaging over four channels, hard IP on SKY130 at 1.8 V:",
        "100 MHz reference in, 0.800 to 1.067 GHz out for a DDR3-class PHY. Every figure below comes from one run,",
        "%s, of `signoff run signoff/ustapll.toml` and `signoff run signoff/phase_sel.toml`; its source is" % a.run,
        "given with it (model, schematic, or extracted layout). Only SIGNOFF PASS is signed off; this run's",
        "verdicts: ustapll %s, phase_sel %s." % (rep_u.get("verdict"), rep_p.get("verdict")),
        "",
        "## Supplies and corners",
        "",
        "One supply, vdd = 1.8 V (vss = 0). The specification's corners: %s." % corners,
        "",
        "## Pins (analog core, analog/pll_core.sp)",
        "",
        "```", pins, "```",
        "",
        "## The logic's ports (rtl/ustapll_logic.sv)",
        "",
        "```", ports, ");", "```",
        "",
        "## Modes (rtl/ustapll_seq.sv)",
        "",
        "```", modes, "```",
        "",
        "## Register map (rtl/ustapll_regs.sv)",
        "",
        "```", regmap, "```",
        "",
        "## Start-up sequence (rtl/ustapll_seq.sv)",
        "",
        "```", seq, "```",
        "",
        "## Performance (signoff/ustapll.toml)",
        "",
        spec_section(rows_u, vals_u),
        "",
        "## Figures of the run (report.json of signoff/ustapll.toml: block and bench figures)",
        "",
    ] + ["- %s = %s" % (k, v) for k, v in sorted(rep_u.get("figures", {}).items())] + [
        "",
    ] + integ + [
        "## The drawn block phase_sel (signoff/phase_sel.toml)",
        "",
        "Area %s um^2, wiring capacitance %s fF (extracted, C only)." % (
            "%.1f" % fig_p["phase_sel.area_um2"] if "phase_sel.area_um2" in fig_p else "not reported",
            "%.1f" % fig_p["phase_sel.wiring_fF"] if "phase_sel.wiring_fF" in fig_p else "not reported"),
        "",
        spec_section(rows_p, vals_p),
        "",
        "## Open items (signoff/pending)",
        "",
        "None of these is met. A row whose line says it is not built has no bench yet and is not run; every",
        "other row here is run and printed with its figures.",
        "",
        "```",
    ] + open_rows + [
        "```",
        "",
        "## Plots (docs/plots/)",
        "",
    ] + ["- %s: ![%s](plots/%s)" % (p, p, p) for p in plots] + [""]
    Path(a.out).write_text("\n".join(text))
    print("wrote %s (%d rows of ustapll, %d of phase_sel)" % (a.out, len(rows_u), len(rows_p)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
