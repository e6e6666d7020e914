"""The store of ngspice runs (python/ustapll/runstore.py): what enters a run's key, and serving a stored run.

The runs here use a stand-in for ngspice (a Python script that writes an output file and counts its calls), so
that a served run can be told from a simulated one."""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from ustapll import runstore  # noqa: E402

CELLS = """* The cells of bench model
.subckt inv a y vdd vss
m1 y a vdd vdd pch w=1 l=0.15
+ ad=0.29 as=0.29
m2 y a vss vss nch w=0.5 l=0.15
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends buf
.subckt lpf cp vc
r1 cp n1 7.8k
c1 n1 0 142p
.ends lpf
"""

DECK = """* deck written by a bench
.include {cells}
vdd vdd 0 1.8
x1 in out vdd 0 buf
.control
tran 1p 1n
wrdata out.txt v(out)
.endc
.end
"""


def make(tmp_path: Path, name: str, cells: str = CELLS, deck: str = DECK, cells_comment: str = "") -> Path:
    folder = tmp_path / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_comment + cells)
    d = folder / "deck.sp"
    d.write_text(deck.format(cells=folder / "cells.spice"))
    return d


def key(deck: Path) -> str:
    return runstore.run_key(deck, ["ngspice", "-b", deck.name])


def test_key_ignores_comments_and_include_paths(tmp_path):
    a = make(tmp_path, "model")
    b = make(tmp_path, "budget", cells_comment="* The cells of bench budget\n\n")
    assert key(a) == key(b)


def test_key_follows_the_cells_the_deck_holds(tmp_path):
    base = key(make(tmp_path, "a"))
    # inv is reached through buf: a change on its continuation line changes the key
    assert key(make(tmp_path, "b", cells=CELLS.replace("+ ad=0.29", "+ ad=0.58"))) != base
    # lpf is not instantiated: a change to it leaves the key
    assert key(make(tmp_path, "c", cells=CELLS.replace("7.8k", "16k"))) == base
    # the deck's own lines enter it
    assert key(make(tmp_path, "d", deck=DECK.replace("tran 1p 1n", "tran 1p 2n"))) != base


def test_key_counts_a_cell_named_anywhere_on_an_x_line(tmp_path):
    deck = DECK.replace("x1 in out vdd 0 buf", "x1 in out vdd 0 buf m={{lpf + 1}}")
    base = key(make(tmp_path, "a", deck=deck))
    assert key(make(tmp_path, "b", deck=deck, cells=CELLS.replace("7.8k", "16k"))) != base


def test_key_reads_the_corner_header(tmp_path):
    d1 = make(tmp_path, "a", deck=".include hdr.spice\n" + DECK)
    (d1.parent / "hdr.spice").write_text(".temp 27\n")
    d2 = make(tmp_path, "b", deck=".include hdr.spice\n" + DECK)
    (d2.parent / "hdr.spice").write_text(".temp -40\n")
    assert key(d1) != key(d2)


def test_key_fails_on_a_missing_include_or_a_broken_subckt(tmp_path):
    d = make(tmp_path, "a", deck=DECK.replace("{cells}", "{cells}.gone"))
    with pytest.raises(runstore.StoreError, match="not a file"):
        key(d)
    d = make(tmp_path, "b", cells=CELLS.replace(".ends lpf\n", ""))
    with pytest.raises(runstore.StoreError, match="no .ends"):
        key(d)


FAKE = """import sys, pathlib, time
count = pathlib.Path(sys.argv[1])
count.write_text(count.read_text() + "x" if count.exists() else "x")
time.sleep(float(sys.argv[2]))
pathlib.Path("out.txt").write_text("time v(out)\\n0 1.8\\n")
print("ran", sys.argv[3] if len(sys.argv) > 3 else "")
sys.exit(int(sys.argv[4]) if len(sys.argv) > 4 else 0)
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE)
    monkeypatch.setenv(runstore.ENV, str(tmp_path / "store"))
    count = tmp_path / "count.txt"
    return lambda *extra: [sys.executable, str(script), str(count)] + [str(e) for e in extra], count


def test_a_second_run_is_served_with_its_outputs(tmp_path, fake):
    argv, count = fake
    a, b = make(tmp_path, "model"), make(tmp_path, "budget")
    rc, out, served = runstore.run(a, argv(0))
    assert (rc, served) == (0, False) and "ran" in out
    rc, out2, served = runstore.run(b, argv(0))
    assert (rc, served, out2) == (0, True, out)
    assert count.read_text() == "x"
    assert (b.parent / "out.txt").read_text() == (a.parent / "out.txt").read_text()
    assert "first run in" in (b.parent / "deck.stored").read_text()


def test_a_changed_cell_is_run_again(tmp_path, fake):
    argv, count = fake
    runstore.run(make(tmp_path, "a"), argv(0))
    _, _, served = runstore.run(make(tmp_path, "b", cells=CELLS.replace("w=0.5", "w=1")), argv(0))
    assert not served and count.read_text() == "xx"


def test_a_failed_run_is_not_stored(tmp_path, fake):
    argv, count = fake
    rc, _, _ = runstore.run(make(tmp_path, "a"), argv(0, "", 3))
    assert rc == 3
    rc, _, served = runstore.run(make(tmp_path, "b"), argv(0, "", 3))
    assert rc == 3 and not served and count.read_text() == "xx"


def test_a_damaged_entry_is_run_again(tmp_path, fake):
    argv, count = fake
    runstore.run(make(tmp_path, "a"), argv(0))
    gz = next((tmp_path / "store").rglob("out.txt.gz"))
    gz.write_bytes(b"garbled")
    _, _, served = runstore.run(make(tmp_path, "b"), argv(0))
    assert not served and count.read_text() == "xx"
    _, _, served = runstore.run(make(tmp_path, "c"), argv(0))
    assert served and count.read_text() == "xx"


def test_off_runs_every_deck(tmp_path, fake, monkeypatch):
    argv, count = fake
    monkeypatch.setenv(runstore.ENV, "off")
    runstore.run(make(tmp_path, "a"), argv(0))
    _, _, served = runstore.run(make(tmp_path, "b"), argv(0))
    assert not served and count.read_text() == "xx"


def test_two_benches_asking_at_once_run_the_deck_once(tmp_path, fake):
    argv, count = fake
    decks = [make(tmp_path, "a"), make(tmp_path, "b")]
    code = ("import sys; sys.path.insert(0, sys.argv[1]); from ustapll import runstore; "
            "rc, out, served = runstore.run(sys.argv[2], sys.argv[3:]); print('served' if served else 'ran')")
    env = dict(os.environ)
    procs = [subprocess.Popen([sys.executable, "-c", code, str(Path(runstore.__file__).parents[1]), str(d)]
                              + argv(1.0), stdout=subprocess.PIPE, text=True, env=env) for d in decks]
    outs = sorted(p.communicate(timeout=60)[0].strip() for p in procs)
    assert outs == ["ran", "served"]
    assert count.read_text() == "x"


def test_a_caller_that_must_not_wait_runs_a_held_deck_itself(tmp_path, fake):
    argv, count = fake
    a, b = make(tmp_path, "a"), make(tmp_path, "b")
    code = ("import sys; sys.path.insert(0, sys.argv[1]); from ustapll import runstore; "
            "runstore.run(sys.argv[2], sys.argv[3:])")
    slow = subprocess.Popen([sys.executable, "-c", code, str(Path(runstore.__file__).parents[1]), str(a)] + argv(2.0))
    store = tmp_path / "store"
    for _ in range(200):                      # until the slow run holds its key's lock
        if count.exists():
            break
        time.sleep(0.02)
    rc, _, served = runstore.run(b, argv(0), wait=False)
    assert (rc, served) == (0, False) and count.read_text() == "xx"
    slow.wait(timeout=60)
    _, _, served = runstore.run(make(tmp_path, "c"), argv(0))
    assert served and count.read_text() == "xx" and store.is_dir()


def test_key_reads_the_spiceinit_of_the_folder_and_of_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    a, b = make(tmp_path, "a"), make(tmp_path, "b")
    assert key(a) == key(b)
    (b.parent / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert key(a) != key(b)
    base = key(a)
    (home / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert key(a) != base


def test_key_keeps_a_control_line_after_a_semicolon(tmp_path):
    d1 = make(tmp_path, "a", deck=DECK.replace("tran 1p 1n", "echo a; tran 1p 1n"))
    d2 = make(tmp_path, "b", deck=DECK.replace("tran 1p 1n", "echo a; tran 1p 2n"))
    assert key(d1) != key(d2)
