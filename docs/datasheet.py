#!/usr/bin/env python3
"""Write docs/datasheet.md from the last full sign-off run and the sources' own headers.

    python3 docs/datasheet.py --run "TEXT" [--build build] [--out docs/datasheet.md]     (make datasheet)

Reads, and fails (exit 1, naming the sign-off run that writes it) when any of them is missing or has no rows:
  build/signoff/ustapll/spec/table.md and values.csv, build/signoff/ustapll/report.json   (signoff run signoff/ustapll.toml)
  build/signoff/phase_sel/spec/table.md and values.csv, build/signoff/phase_sel/report.json (signoff run signoff/phase_sel.toml)
  signoff/ustapll.limits.toml (the corners), signoff/pending (what is open)
  the headers of analog/pll_core.sp (pins), rtl/ustapll_logic.sv (the logic's ports), rtl/ustapll_regs.sv
  (register map) and rtl/ustapll_seq.sv (modes and start-up sequence), quoted as they stand.
--run names the run that made the figures (for instance "clean-clone CI of commit abc1234"); every figure
in the datasheet is that run's. No figure is typed in here.
"""
import argparse
import csv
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


def attach_names(rows, vals, limits):
    """Give each table row its spec name (values.csv names rows by name, table.md by their words)."""
    about = {s["about"]: s["name"] for s in limits.get("spec", []) if "about" in s}
    for r in rows:
        r["_name"] = about.get(r["Row"], "")
    return rows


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
            parts[cfg] = (attach_names(rows, vals, lim), vals, rep, lim)
        pending = need(ROOT / "signoff/pending")
        pins = header_block(ROOT / "analog/pll_core.sp", r"^\* Pins:", r"^\* Wire loads")
        ports = header_block(ROOT / "rtl/ustapll_logic.sv", r"^module ustapll_logic", r"^\);")
        regmap = header_block(ROOT / "rtl/ustapll_regs.sv", r"Register map", r"^`timescale")
        modes = header_block(ROOT / "rtl/ustapll_seq.sv", r"^// Modes", r"^// Counting")
        seq = header_block(ROOT / "rtl/ustapll_seq.sv", r"^// Sequence", r"^`timescale|^module")
    except (DatasheetError, ValueError, tomllib.TOMLDecodeError) as e:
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
