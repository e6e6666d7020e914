"""ustapll.ngpipe: one ngspice process in pipe mode, steered command by command (the VCO points' runner). These
run ngspice itself on a two-resistor divider: a missing ngspice fails them."""
import re
from pathlib import Path

import pytest

from ustapll.ngpipe import Pipe, PipeError

DECK = """* divider
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 3k
.control
set num_threads=1
.endc
.end
"""


class OwnError(RuntimeError):
    pass


def _deck(tmp_path) -> Path:
    p = tmp_path / "div.sp"
    p.write_text(DECK)
    return p


def _value(text: str, name: str) -> float:
    for line in text.splitlines():
        if line.strip().startswith(name) and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise AssertionError(f"no {name} in {text!r}")


def test_commands_return_their_own_output(tmp_path):
    with Pipe(_deck(tmp_path), mark="test_mark") as pipe:
        pipe.command("op")
        out = pipe.command("print v(mid)")
        # 1.8 V * 3k / 4k: a swapped divider would read 0.45
        assert _value(out, "v(mid)") == pytest.approx(1.35, rel=1e-9)
        out2 = pipe.command("print v(in)")
        assert _value(out2, "v(in)") == pytest.approx(1.8, rel=1e-9)
        assert "v(mid)" not in out2          # each command's output is its own
    text = "".join(pipe.out)
    assert "test_mark_1" in text and "test_mark_3" in text


def test_log_file_holds_everything(tmp_path):
    log = tmp_path / "div.log"
    with Pipe(_deck(tmp_path), log=log) as pipe:
        pipe.command("op")
        pipe.command("print v(mid)")
    assert "v(mid)" in log.read_text() and "ngspice_mark_3" in log.read_text()


def test_ended_ngspice_fails_with_the_callers_error(tmp_path):
    pipe = Pipe(_deck(tmp_path), error=OwnError)
    with pytest.raises(OwnError, match="ended|no longer reads"):
        pipe.command("quit")
        pipe.command("print v(mid)")
    pipe.close()


def check(lines):
    return [ln for ln in lines if re.search(r"[Ee]rror|not available|No such file", ln)]


def test_check_fails_a_command_with_an_error_line(tmp_path):
    with pytest.raises(PipeError, match="ngspice failed"):
        with Pipe(_deck(tmp_path), check=check) as pipe:
            pipe.command("op")
            pipe.command("print v(nothere)")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(PipeError, match="ngspice failed"):
        with Pipe(tmp_path / "none.sp", check=check) as pipe:
            pipe.command("op")
