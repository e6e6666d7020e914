"""Tests of the loop deck's text (benches/loop/loop.sp) against the logic's d_cosim wrapper (rtl/cosim/ustapll_cosim.v)
and pll_core's pin list: the logic's output vector in the wrapper's bit order (first node = most significant bit),
each output that reaches the core through its own kit buffer, and the core's pins in the order of the interface
(`... preset0 preset1 preset2 en fbyp lead clk_out vctrl`); the logic's fbyp goes through its kit buffer to
fbyp_logic only, and the core's fbyp pin is held at 0 V by a static source (the filter in, as after calibration:
the deck's comment says why). Pure text: no simulation is run."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop" / "loop.sp"
WRAPPER = ROOT / "rtl" / "cosim" / "ustapll_cosim.v"
# pll_core's pins (the interface's list), as the deck names the nets at the top level
CORE_PINS = (["vdd", "0", "ref"] + [f"ratio{i}" for i in range(4)] + [f"sel{i}" for i in range(4)] +
             [f"band{i}" for i in range(4)] + ["kvco0", "kvco1"] + [f"cptrim{i}" for i in range(4)] +
             ["preset0", "preset1", "preset2", "en", "fbyp", "lead", "clk_out", "vctrl"])
# the logic's outputs that stay digital (no core pin)
DIGITAL_ONLY = {"lock", "lol", "cal_done", "cal_fail"}
# the logic's outputs whose buffer drives a net of their own, not the core's pin of that name
BUFFERED_ONLY = {"fbyp": "fbyp_logic"}


def cards(text: str) -> list[str]:
    """The deck's cards, continuation lines joined, comments dropped."""
    out = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            out.append(line)
    return out


def wrapper_outputs(text: str) -> list[str]:
    """The wrapper's output vector as bit names, MSB first (`preset2`, ..., `ratio0`), from its `assign dout = {..}`
    and its wire widths; fails if the width does not match `output wire [N:0] dout`."""
    widths = {}
    for m in re.finditer(r"^\s*wire\s*(\[(\d+):0\])?\s*([\w\s,]+);", text, flags=re.M):
        for name in m.group(3).split(","):
            widths[name.strip()] = int(m.group(2)) + 1 if m.group(2) else 1
    concat = re.search(r"assign\s+dout\s*=\s*\{([^}]*)\}", text)
    width = re.search(r"output\s+wire\s*\[(\d+):0\]\s*dout", text)
    if not concat or not width:
        raise ValueError("the wrapper has no dout vector")
    bits = []
    for name in (n.strip() for n in concat.group(1).split(",")):
        if name not in widths:
            raise ValueError(f"no width for {name}")
        bits += [name] if widths[name] == 1 else [f"{name}{i}" for i in reversed(range(widths[name]))]
    if len(bits) != int(width.group(1)) + 1:
        raise ValueError(f"dout is {int(width.group(1)) + 1} bits, its concatenation {len(bits)}")
    return bits


def instance(deck_cards: list[str], name: str) -> str:
    found = [c for c in deck_cards if c.split()[0].lower() == name]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances {name}")
    return found[0]


def bracket_lists(card: str) -> list[list[str]]:
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", card)]


def deck_problems(deck_text: str, wrapper_text: str) -> list[str]:
    """Every way the deck's logic interface departs from the wrapper and the core's pins (empty: none)."""
    problems = []
    c = cards(deck_text)
    bits = wrapper_outputs(wrapper_text)
    logic_out = bracket_lists(instance(c, "alogic"))[1]
    expected = ["d_" + b for b in bits]
    if logic_out != expected:
        problems.append(f"the d_cosim output list {logic_out} is not the wrapper's {expected}")
    dac_in, dac_out = bracket_lists(instance(c, "adac"))
    to_core = [b for b in reversed(bits) if re.sub(r"\d+$", "", b) not in DIGITAL_ONLY]
    if dac_in != ["d_" + b for b in to_core] or dac_out != ["l_" + b for b in to_core]:
        problems.append(f"the dac bridge does not carry {to_core} from d_ to l_")
    for b in to_core:
        try:
            tok = instance(c, f"xb_{b}").split()
        except ValueError as err:
            problems.append(str(err))
            continue
        net = BUFFERED_ONLY.get(b, b)
        if tok[1] != f"l_{b}" or tok[-2] != net or not tok[-1].startswith("sky130_fd_sc_hd__buf"):
            problems.append(f"xb_{b} is not a kit buffer from l_{b} to {net}: {' '.join(tok)}")
    try:
        held = instance(c, "vfbyp").split()
        if held[1:3] != ["fbyp", "0"] or held[3:] not in (["0"], ["dc", "0"]):
            problems.append(f"the core's fbyp pin is not held at 0 V: {' '.join(held)}")
    except ValueError as err:
        problems.append(str(err))
    core = instance(c, "xcore").split()
    if core[-1] != "pll_core" or core[1:-1] != CORE_PINS:
        problems.append(f"xcore's pins {core[1:-1]} are not pll_core's {CORE_PINS}")
    return problems


def test_wrapper_outputs_known_answer():
    bits = wrapper_outputs(WRAPPER.read_text())
    assert len(bits) == 27
    assert bits[0] == "fbyp" and bits[1] == "cal_fail" and bits[-1] == "ratio0"   # fbyp is dout[26]
    assert bits.index("en") == 26 - 21 and bits.index("preset2") == 26 - 20


def test_loop_deck_takes_every_output_from_the_wrapper_and_holds_the_core_fbyp_at_0():
    assert deck_problems(DECK.read_text(), WRAPPER.read_text()) == []
    c = cards(DECK.read_text())
    assert instance(c, "xb_fbyp").split() == ["xb_fbyp", "l_fbyp", "0", "0", "vddb", "vddb", "fbyp_logic",
                                              "sky130_fd_sc_hd__buf_2"]
    assert instance(c, "vfbyp").split() == ["vfbyp", "fbyp", "0", "0"]
    core = instance(c, "xcore").split()
    assert core[core.index("en") + 1] == "fbyp" and core[core.index("fbyp") + 1] == "lead"


@pytest.mark.parametrize("old, new", [
    ("+ [d_fbyp d_cal_fail", "+ [d_cal_fail"),                              # fbyp left out of the vector
    ("[d_fbyp d_cal_fail d_cal_done", "[d_cal_fail d_fbyp d_cal_done"),     # bits swapped
    ("xb_fbyp l_fbyp 0 0 vddb vddb fbyp_logic", "xb_fbyp l_fbyp 0 0 vddb vddb en"),  # buffer into the wrong net
    ("vfbyp fbyp 0 0", "vfbyp fbyp 0 1.8"),                                 # the core's bypass closed
    ("vfbyp fbyp 0 0", "* vfbyp fbyp 0 0"),                                 # the core's pin left floating
    ("preset2 en fbyp lead clk_out", "preset2 en lead clk_out"),            # the old pin list
    ("preset2 en fbyp lead clk_out", "preset2 fbyp en lead clk_out"),       # pins in the wrong order
    (" l_en l_fbyp] dac_logic", " l_en] dac_logic"),                       # the bridge drops fbyp
])
def test_deck_problems_finds_a_garbled_deck(old, new):
    text = DECK.read_text()
    assert old in text
    assert deck_problems(text.replace(old, new), WRAPPER.read_text()) != []


def test_deck_problems_fails_on_a_missing_buffer_or_vector():
    text = DECK.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("xb_fbyp ")]
    assert deck_problems("\n".join(lines), WRAPPER.read_text()) != []
    with pytest.raises(ValueError):
        deck_problems(text, WRAPPER.read_text().replace("assign dout", "assign dx"))
    with pytest.raises(ValueError):   # a width that does not match the concatenation
        wrapper_outputs(WRAPPER.read_text().replace("output wire [26:0] dout", "output wire [25:0] dout"))
