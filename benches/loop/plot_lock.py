"""The lock-transient plot of the loop bench: the control voltage and the phase error against time, with the
real-number model's phase error from the same start where it is given.

The phase error of each reference cycle is the mean of the four channel edges minus the reference edge
(ustapll.loopmeas.measure_cycles), the same definition for the model (ustapll.rnm, scenario step). The
transistor figures are from the schematic, phase_sel's from its extracted layout. The dashed lines mark the first
reference edge and, where given, the reference's phase step.
"""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ustapll import loopmeas, wave  # noqa: E402


def plot(data: dict, path: Path, corner: str, release: float, f_ref: float, threshold: float,
         channels: list[str], model: tuple | None = None, step_edge: float | None = None,
         step: float = 0.0) -> None:
    t = data.time
    hys = 0.2 * threshold
    ref = wave.find_edges(t, data["v(ref)"], threshold, hys, "rising")
    chans = [wave.find_edges(t, data[c], threshold, hys, "rising") for c in channels]
    cycles = loopmeas.measure_cycles(ref, chans, f_ref, release, step_edge=step_edge, step=step)
    t_ref, err = cycles.t, cycles.e
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    a1.plot(t * 1e6, data["v(vctrl)"], lw=0.8, color="tab:blue")
    a1.set_ylabel("vctrl (V)")
    a1.axvline(release * 1e6, color="grey", lw=0.6, ls="--")
    a1.set_title(f"ustapll loop, transistors (phase_sel extracted), corner {corner}, N + alpha = 9.3, step 1/4", fontsize=9)
    a2.plot(t_ref * 1e6, err * 1e12, ".", ms=2.5, color="tab:red", label="per reference cycle")
    if len(err) >= 4:
        avg = np.convolve(err, np.ones(4) / 4, mode="valid")
        a2.plot(t_ref[3:] * 1e6, avg * 1e12, lw=0.9, color="black", label="mean of 4 cycles")
    if model is not None:
        t_m, e_m = (np.asarray(x, dtype=float) for x in model)
        if len(e_m) >= 10:
            avg_m = np.convolve(e_m, np.ones(10) / 10, mode="valid")
            avg_t = np.convolve(err[:len(e_m)], np.ones(10) / 10, mode="valid")
            a2.plot(t_m[5:5 + len(avg_m)] * 1e6, avg_m * 1e12, lw=1.0, color="tab:green",
                    label="model, mean of 10 cycles")
            a2.plot(t_ref[5:5 + len(avg_t)] * 1e6, avg_t * 1e12, lw=1.0, color="tab:orange", ls="--",
                    label="transistors, mean of 10 cycles")
    a2.axvline(release * 1e6, color="grey", lw=0.6, ls="--")
    if step_edge is not None:
        for ax in (a1, a2):
            ax.axvline(step_edge * 1e6, color="grey", lw=0.6, ls=":")
    a2.axhline(0, color="grey", lw=0.5)
    a2.set_ylabel("phase error (ps)")
    a2.set_xlabel("time (us); dashed: first reference edge" +
                  ("; dotted: the reference's phase step" if step_edge is not None else ""))
    a2.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
