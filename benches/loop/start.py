"""Start conditions of the loop bench: the logic's register writes, its d_cosim instance, and the initial state.

Register map: rtl/ustapll_regs.sv (its header). The writes happen on the logic's falling clk_ref edges, one a
reference cycle, while the preset switches hold cp; the bench then restarts the start-up sequence (ctrl.restart), so
that the preset count begins with the start codes in place.
d_cosim bit order: rtl/cosim/ustapll_cosim.v (its header): the first node of each [ ] list is the vector's most
significant bit, so the lists below run from the top bit down.
"""
from __future__ import annotations

from pathlib import Path

# Reset values of the registers that the start uses (rtl/ustapll_regs.sv).
RESET = {"band": 8, "kvco": 2, "cptrim": 8, "preset": 0b010, "preset_cycles": 4}
# Reference cycles for which the preset switches hold cp after the restart: the preset-cycles register's reset value,
# so it is not written (a fourth write would land on the falling edge where the reset's own preset count ends).
PRESET_CYCLES = RESET["preset_cycles"]
# Reference cycles from the first edge to the release, with margin: reset (1), three writes (3), preset count.
RELEASE_CYCLES = 1 + 3 + PRESET_CYCLES + 2
# The reference cycle from which the bench shifts the reference's phase: after the writes, before the release.
STEP_CYCLE = 1 + 3 + 1

ADDR_CTRL, ADDR_BAND_KVCO, ADDR_PRESET_CODE = 0x5, 0x6, 0x8
PRESET_TAPS = {0b001: 5 / 12, 0b010: 6 / 12, 0b100: 7 / 12}


def writes(band: int, preset_code: int, kvco: int = RESET["kvco"], step_quarter: bool = True) -> list[tuple[int, int]]:
    """(address, data) of the start's register writes, in order: the preset code first, so that the ladder holds
    the start's tap from the first write on; the restart last, within the reset's own preset count."""
    if not 0 <= band <= 15 or not 0 <= kvco <= 3:
        raise ValueError(f"band {band} or kvco {kvco} out of range")
    if preset_code not in PRESET_TAPS:
        raise ValueError(f"preset code {preset_code:03b} is not one-hot")
    ctrl = (1 if step_quarter else 0) | (1 << 3)          # step, manual mode, en = 1
    return [
        (ADDR_PRESET_CODE, preset_code),
        (ADDR_BAND_KVCO, band | (kvco << 4)),
        (ADDR_CTRL, ctrl | (1 << 7)),                       # restart: the preset count starts now
    ]


def cosim_library(build: Path) -> Path:
    lib = Path(build) / "cosim" / "ustapll_cosim.so"
    if not lib.exists():
        raise FileNotFoundError(f"the logic's d_cosim library {lib} was not built")
    return lib


def cosim_instance(lib: Path, inputs: list[str], outputs: list[str]) -> str:
    """The d_cosim instance of ustapll_cosim: inputs and outputs are given LSB first (din[0], dout[0], ...)."""
    if len(inputs) != 16 or len(outputs) != 26:
        raise ValueError("ustapll_cosim has a 16-bit input and a 26-bit output vector")
    return ("alogic [" + " ".join(reversed(inputs)) + "] [" + " ".join(reversed(outputs)) + "] ulogic\n"
            f'.model ulogic d_cosim simulation="{lib}" delay=10e-12')


def preset_voltage(vdd: float, code: int) -> float:
    """The nominal ladder voltage of vctrl_preset for a one-hot code: taps at 5/12, 6/12 and 7/12 of vdd."""
    if code not in PRESET_TAPS:
        raise ValueError(f"preset code {code:03b} is not one-hot")
    return PRESET_TAPS[code] * vdd


def initial_conditions(values: dict[str, float], ring_node: str) -> str:
    """The .ic line of the loop deck: the given node voltages, and one ring node low to start the ring."""
    items = [f"v({n})={v:.6g}" for n, v in sorted(values.items())]
    if ring_node:
        items.append(f"v({ring_node})=0")
    if not items:
        raise ValueError("no initial condition given")
    return ".ic " + " ".join(items)
