"""The lock-transient plot of the loop bench: the control voltage and the phase error against time, with the
real-number model's phase error from the same start where it is given.

The phase error of each reference cycle is the mean of the four channel edges minus the reference edge
(ustapll.loopmeas.measure_cycles), the same definition for the model (ustapll.rnm, scenario step). The
transistor figures are from the schematic, phase_sel's from its extracted layout. The dashed lines mark the first
reference edge and, where given, the reference's phase step. The transistors' 10-cycle mean is drawn first, wide
and light, and the model's on top of it, narrow, dark and dashed, so that each shows where they coincide.

The title names the speed bin (N + alpha) and the start codes (band, kvco, cptrim) when the bench gives them; the
run label (python/ustapll/runlabel.py: the bench, the corner, what it simulates and the tree's commit) stands
under the plot, the bench's own when it gives one.
"""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ustapll import loopmeas, runlabel, wave  # noqa: E402

# The loop bench's bin when the caller names none: the design point, N + alpha = 9.3, the only bin that the loop
# bench (benches/loop/loop.py) runs while it calls plot() without `speed_bin`.
DEFAULT_BIN = "9.3"
SOURCE = "schematic, phase_sel extracted; the model from the same start"
CODE_RANGES = {"band": 15, "kvco": 3, "cptrim": 15}


class PlotError(ValueError):
    """An input of the plot is garbled."""


def bin_text(speed_bin) -> str:
    """N + alpha as the title writes it: a number with up to 4 significant digits ("9.3", "8"), or a text as
    given ("10 + 2/3"); fails on an empty text, a bool or a number that is not finite and positive."""
    if isinstance(speed_bin, str):
        if not speed_bin.strip():
            raise PlotError("the speed bin is empty")
        return speed_bin.strip()
    if isinstance(speed_bin, bool) or not isinstance(speed_bin, (int, float)) or not np.isfinite(speed_bin) \
            or speed_bin <= 0:
        raise PlotError(f"the speed bin {speed_bin!r} is not a positive number or a text")
    return f"{speed_bin:.4g}"


def codes_text(codes) -> str:
    """The start codes as the title writes them, from a mapping with band, kvco and cptrim (integers in the
    logic's ranges); fails on a missing key, another key or a value out of range."""
    if not hasattr(codes, "keys") or set(codes.keys()) != set(CODE_RANGES):
        raise PlotError(f"the start codes must be band, kvco and cptrim, not {codes!r}")
    parts = []
    for k, top in CODE_RANGES.items():
        v = codes[k]
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= v <= top:
            raise PlotError(f"start code {k} = {v!r} is not an integer 0..{top}")
        parts.append(f"{k} {int(v)}")
    return ", ".join(parts)


def title(corner: str, speed_bin=None, codes=None, with_model: bool = True) -> str:
    """The plot's title (two lines): the corner, the bin and the start codes where given; what is drawn."""
    head = f"ustapll loop, corner {corner}, N + alpha = {bin_text(DEFAULT_BIN if speed_bin is None else speed_bin)}"
    head += ", step 1/4"
    if codes is not None:
        head += f"; start codes {codes_text(codes)}"
    return head + "\ntransistors (schematic, phase_sel extracted)" + \
        ("; model: the real-number model from the same start" if with_model else "")


def plot(data: dict, path: Path, corner: str, release: float, f_ref: float, threshold: float,
         channels: list[str], model: tuple | None = None, step_edge: float | None = None,
         step: float = 0.0, speed_bin=None, codes=None, run_label: str | None = None) -> None:
    """The plot of the loop bench's run `data` into `path`. speed_bin: N + alpha (a number or a text such as
    "10 + 2/3"; DEFAULT_BIN when not given); codes: the start codes {"band", "kvco", "cptrim"} (left out of the
    title when not given); run_label: the run's label (ustapll.runlabel.label), the loop bench's under signoff
    at `corner` when not given."""
    head = title(corner, speed_bin, codes, model is not None)
    if run_label is None:
        run_label = runlabel.label(runlabel.bench("signoff/ustapll.toml", "loop", "benches/loop/loop.py"),
                                   corner, SOURCE if model is not None else SOURCE.split(";")[0])
    elif not isinstance(run_label, str) or not run_label.strip():
        raise PlotError("the run label is empty")
    t = data.time
    hys = 0.2 * threshold
    ref = wave.find_edges(t, data["v(ref)"], threshold, hys, "rising")
    chans = [wave.find_edges(t, data[c], threshold, hys, "rising") for c in channels]
    cycles = loopmeas.measure_cycles(ref, chans, f_ref, release, step_edge=step_edge, step=step)
    t_ref, err = cycles.t, cycles.e
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.2, 5.4), sharex=True, dpi=100)
    a1.plot(t * 1e6, data["v(vctrl)"], lw=0.8, color="tab:blue")
    a1.set_ylabel("vctrl (V)")
    a1.axvline(release * 1e6, color="grey", lw=0.6, ls="--")
    a1.set_title(head, fontsize=8)
    a2.plot(t_ref * 1e6, err * 1e12, ".", ms=2.5, color="tab:red", label="transistors, each reference cycle",
            zorder=2)
    if len(err) >= 4:
        avg = np.convolve(err, np.ones(4) / 4, mode="valid")
        a2.plot(t_ref[3:] * 1e6, avg * 1e12, lw=0.7, color="0.45", label="transistors, mean of 4 cycles",
                zorder=3)
    if model is not None:
        t_m, e_m = (np.asarray(x, dtype=float) for x in model)
        if len(e_m) >= 10:
            avg_m = np.convolve(e_m, np.ones(10) / 10, mode="valid")
            avg_t = np.convolve(err[:len(e_m)], np.ones(10) / 10, mode="valid")
            a2.plot(t_ref[5:5 + len(avg_t)] * 1e6, avg_t * 1e12, lw=3.2, color="tab:orange", alpha=0.55,
                    solid_capstyle="butt", label="transistors, mean of 10 cycles (wide)", zorder=4)
            a2.plot(t_m[5:5 + len(avg_m)] * 1e6, avg_m * 1e12, lw=1.0, color="darkgreen", ls=(0, (4, 2)),
                    label="model, mean of 10 cycles (dashed, on top)", zorder=5)
    a2.axvline(release * 1e6, color="grey", lw=0.6, ls="--")
    if step_edge is not None:
        for ax in (a1, a2):
            ax.axvline(step_edge * 1e6, color="grey", lw=0.6, ls=":")
    a2.axhline(0, color="grey", lw=0.5)
    a2.set_ylabel("phase error (ps)")
    a2.set_xlabel("time (us); dashed: first reference edge" +
                  ("; dotted: the reference's phase step" if step_edge is not None else ""))
    a2.legend(fontsize=7, loc="upper right")
    text = runlabel.wrap(run_label, 120)
    fig.text(0.01, 0.005, text, fontsize=6.5, ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 * (text.count("\n") + 1) + 0.005, 1, 1))
    fig.savefig(path)
    plt.close(fig)
