#!/usr/bin/env python3
"""Writes the logic bench's two model parameter files from one source parameter file (the model's
parameter-file format, python/ustapll/paramfile.py):

  benches/logic/model_params_tt.txt           the source's values unchanged (the normal cases)
  benches/logic/model_params_unreachable.txt  the same with every VCO curve (vco_f_hz_b*, vco_f_hz_k*)
                                              scaled by UNREACHABLE_SCALE = 0.5, so that no band reaches
                                              9.33 x 100 MHz with vctrl inside 0.6..1.2 V: the case where
                                              the calibration cannot succeed

Each file's first lines say that it is generated, by which command, and from which source (with the
source's own first comment lines, which name the run that made it).

Every key of the source is copied (paramfile.read and paramfile.write keep every key a file of subset "all" may
hold, and refuse any other), and both files are read back and compared with the source key by key. The source must
be of the present form, the one the model reads: the hold's resistances (preset_r_hold_ohm_c1, _c2, _c4) and the
PFD tables at several pump voltages (pfd_ncp); a file of an older form, without them, would make the model hold the
taps through its former 520 ohm bound or use one PFD table at every cp, and is refused. A source without gain-code
curves (the model bench's, vco_gains=False) gives files without them: the model then runs at the reset gain code
alone, which is the only one the logic bench's cases use.

Run: build/venv/bin/python benches/logic/make_params.py SOURCE_FILE [--run "the command that wrote SOURCE_FILE"]
     e.g. after `signoff sim signoff/ustapll.toml model --corner tt`:
     build/venv/bin/python benches/logic/make_params.py build/signoff/ustapll.sim.model/spec/model/tt/model_params.txt \
         --run "signoff sim signoff/ustapll.toml model --corner tt"
"""
from __future__ import annotations

import argparse
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
from ustapll import paramfile

HERE = Path(__file__).resolve().parent
UNREACHABLE_SCALE = 0.5


def source_comments(path: Path, n: int = 6) -> list[str]:
    """The source's first comment lines (its own account of where it comes from)."""
    out = []
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            break
        text = line.lstrip("# ").rstrip()
        if text.startswith("subset ="):        # paramfile.write's own line; it writes its own again
            continue
        out.append(text)
        if len(out) >= n:
            break
    return out


def scaled_vco(values: dict, scale: float) -> dict:
    """A copy of values with every VCO curve point multiplied by scale."""
    if not scale > 0:
        raise ValueError(f"scale {scale} must be positive")
    out = dict(values)
    n = 0
    for key in values:
        if key.startswith("vco_f_hz_b") or key.startswith("vco_f_hz_k"):
            out[key] = values[key] * scale
            n += 1
    if n == 0:
        raise ValueError("the source holds no VCO curves (a parameter file of subset 'loop'?)")
    return out


def present_form(values: dict) -> None:
    """Refuse a source of an older form than the model reads (see the module text)."""
    lacking = [k for k in [f"preset_r_hold_ohm_c{c}" for c in paramfile.PRESET_CODES] + ["pfd_ncp"]
               if k not in values]
    if lacking:
        raise paramfile.ParamFileError(
            f"the source lacks {', '.join(lacking)}: it is of an older form than the model reads (the hold's "
            "resistances, the PFD tables at several pump voltages); make it from a present model bench run")


def same_keys(path: Path, want: dict) -> None:
    """Read `path` back and check that it holds exactly the keys of `want`, with the same values."""
    got = paramfile.read(path)
    if set(got) != set(want):
        raise paramfile.ParamFileError(f"{path}: keys differ from the source's: "
                                       f"{sorted(set(got) ^ set(want))[:8]}")
    bad = [k for k in want if got[k] != want[k] and not (isinstance(want[k], float) and
                                                       abs(got[k] - want[k]) <= 1e-8 * abs(want[k]))]
    if bad:
        raise paramfile.ParamFileError(f"{path}: values differ from the source's: {bad[:8]}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("source", type=Path, help="a model parameter file with VCO curves")
    ap.add_argument("--out", type=Path, default=HERE, help="folder for the two files (default benches/logic)")
    ap.add_argument("--run", default="", help="the command of the run that wrote the source (for the header)")
    args = ap.parse_args(argv)
    values = paramfile.read(args.source)
    present_form(values)
    try:
        src = args.source.resolve().relative_to(ROOT)
    except ValueError:
        src = args.source.resolve()
    origin = [f"  {c}" for c in source_comments(args.source)] or ["  (the source has no comment lines)"]
    command = f"build/venv/bin/python benches/logic/make_params.py {src}" + (f' --run "{args.run}"' if args.run else "")
    head = [f"GENERATED by `{command}`: do not edit."]
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if args.run:
        head.append(f"Source: {src}, written by the run `{args.run}` (copied {when}); its first lines say:")
    else:
        head.append(f"Source: {src}, whose first lines say:")
    head += origin
    paramfile.write(args.out / "model_params_tt.txt", values,
                    comments=head + ["The source's values, unchanged."])
    paramfile.write(args.out / "model_params_unreachable.txt", scaled_vco(values, UNREACHABLE_SCALE),
                    comments=head + [f"Every VCO curve point (vco_f_hz_b*, vco_f_hz_k*) scaled by {UNREACHABLE_SCALE}: "
                                     "no band reaches 9.33 x f_ref with vctrl inside 0.6..1.2 V (a test case)."])
    same_keys(args.out / "model_params_tt.txt", values)
    same_keys(args.out / "model_params_unreachable.txt", scaled_vco(values, UNREACHABLE_SCALE))
    print(f"wrote {args.out / 'model_params_tt.txt'} and {args.out / 'model_params_unreachable.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
