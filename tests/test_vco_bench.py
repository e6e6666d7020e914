"""Figures of the vco bench (benches/vco/vco_bench.py): band overlap, worst pair, Kvco slope, duty range.

Known answers are small hand-made band tables; unequal values are tried in both orders where a worst is picked.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "vco"))
import vco_bench as vb  # noqa: E402

VC = (0.6, 0.9, 1.2)


def table(bottoms, span=0.3e9):
    """Bands with the given bottoms (Hz at 0.6 V), each spanning `span` linearly up to 1.2 V."""
    return {(b, v): f0 + span * (v - 0.6) / 0.6 for b, f0 in enumerate(bottoms) for v in VC}


def result(tab, duty=50.0, kvco=2):
    return {(b, kvco, v): {"f_hz": f, "duty_pct": duty} for (b, v), f in tab.items()}


def test_overlap_known_answer():
    # lower band 1.0..1.3 GHz, upper band bottom 1.2 GHz: overlap 0.1 GHz of a 0.3 GHz span
    assert vb.overlap_pct(1.0e9, 1.3e9, 1.2e9, 1.5e9) == pytest.approx(100 / 3)
    # a gap gives a negative overlap
    assert vb.overlap_pct(1.0e9, 1.3e9, 1.4e9, 1.7e9) == pytest.approx(-100 / 3)


def test_overlap_of_a_band_below_its_lower_neighbour_is_negative():
    # band B+1 at 0.7..0.85 GHz below band B at 0.93..1.04 GHz (a band group short of units): no overlap at all
    assert vb.overlap_pct(0.93e9, 1.04e9, 0.70e9, 0.85e9) == pytest.approx(-100 * 0.08 / 0.11)
    # and one that starts lower but reaches into band B overlaps by the intersection only
    assert vb.overlap_pct(1.0e9, 1.3e9, 0.9e9, 1.1e9) == pytest.approx(100 / 3)


def test_overlap_of_a_band_without_span_fails():
    with pytest.raises(vb.BenchError):
        vb.overlap_pct(1.0e9, 1.0e9, 1.2e9, 1.5e9)


@pytest.mark.parametrize("steps,worst_pair,worst", [((0.20e9, 0.27e9), 1, 10.0), ((0.27e9, 0.20e9), 0, 10.0)])
def test_worst_overlap_both_orders(steps, worst_pair, worst):
    bottoms = [1.0e9, 1.0e9 + steps[0], 1.0e9 + steps[0] + steps[1]]
    ov, pair = vb.worst_overlap(table(bottoms), bands=[0, 1, 2])
    assert pair == worst_pair
    assert ov == pytest.approx(worst)


def test_slope_known_answer():
    assert vb.slope([0.6, 0.9, 1.2], [1.0e9, 1.1e9, 1.2e9]) == pytest.approx(1e9 / 3)
    assert vb.slope([0.6, 0.9, 1.2], [1.2e9, 1.1e9, 1.0e9]) == pytest.approx(-1e9 / 3)


@pytest.mark.parametrize("duties", [[45.0, 52.0], [52.0, 45.0]])
def test_duty_range_both_orders(duties):
    assert vb.duty_range(duties) == (45.0, 52.0)


@pytest.mark.parametrize("bad", [[], [float("nan")], [0.0], [100.0], ["50"], [True]])
def test_duty_range_bad_input(bad):
    with pytest.raises(vb.BenchError):
        vb.duty_range(bad)


def test_figures_known_answer():
    bottoms = [0.7e9 + 0.2e9 * b for b in range(16)]
    res = result(table(bottoms))
    res[(3, 2, 0.9)]["duty_pct"] = 47.5
    res[(9, 2, 1.2)]["duty_pct"] = 52.5
    f = vb.figures(res)
    assert f["band_fmin_ghz"] == pytest.approx(0.7)
    assert f["band_fmax_ghz"] == pytest.approx(0.7 + 3.0 + 0.3)
    assert f["band_overlap_pct"] == pytest.approx(100 / 3)
    assert f["kvco_b7_mhz_per_v"] == pytest.approx(500.0)
    assert (f["duty_min_pct"], f["duty_max_pct"]) == (47.5, 52.5)
    assert f["f_b2_v900_ghz"] == pytest.approx(1.25)


def test_figures_missing_point_fails():
    res = result(table([0.7e9 + 0.2e9 * b for b in range(16)]))
    del res[(15, 2, 1.2)]
    with pytest.raises(vb.BenchError):
        vb.figures(res)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, "1e9", None])
def test_figures_garbled_frequency_fails(bad):
    res = result(table([0.7e9 + 0.2e9 * b for b in range(16)]))
    res[(4, 2, 0.9)]["f_hz"] = bad
    with pytest.raises(vb.BenchError):
        vb.figures(res)


def test_band_not_rising_with_vctrl_fails():
    res = result(table([0.7e9 + 0.2e9 * b for b in range(16)]))
    res[(6, 2, 1.2)]["f_hz"] = res[(6, 2, 0.6)]["f_hz"] * 0.99
    with pytest.raises(vb.BenchError):
        vb.figures(res)


def test_main_without_environment_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    assert vb.main([]) != 0


def test_main_with_missing_header_fails(tmp_path):
    assert vb.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none2.spice"),
                    "--dir", str(tmp_path), "--vdd", "1.8"]) != 0


# ---------------------------------------------------------------- the bands in decks side by side

def test_band_groups_cover_every_band_once():
    for decks in (1, 2, 3, 4, 16):
        groups = vb.band_groups(list(range(16)), decks)
        assert len(groups) == decks
        assert [b for g in groups for b in g] == list(range(16))         # in order, each once
        assert max(map(len, groups)) - min(map(len, groups)) <= 1
    assert vb.band_groups(list(range(16))) == [list(range(8)), list(range(8, 16))]   # the bench's two decks


@pytest.mark.parametrize("decks", [0, 17, -1, 2.0, True])
def test_band_groups_bad_count(decks):
    with pytest.raises(vb.BenchError):
        vb.band_groups(list(range(16)), decks)


SCOUT_RESULT = {"f_hz": 1.23e9, "duty_pct": 49.0}


def fake_scout(seen, result=SCOUT_RESULT):
    def scout(header, netlist, folder, vdd, kvco, name):
        seen.append(("scout", folder, kvco, name))
        return 0.9, (8, kvco, 0.9), result
    return scout


@pytest.mark.parametrize("scout_result", [SCOUT_RESULT, None])
def test_measure_merges_the_decks_in_their_own_folders_after_one_scout(tmp_path, scout_result):
    seen = []

    def fake(header, netlist, folder, vdd, pts, name, scale=None, known=None):
        seen.append((folder.name, sorted({b for b, _, _ in pts}), name, scale, dict(known or {})))
        out = {p: {"f_hz": 1e9 * (1 + p[0] / 10 + p[2] / 100), "duty_pct": 50.0} for p in pts}
        out.update(known or {})
        return out

    res = vb.measure(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, points_of=fake,
                     scout_of=fake_scout(seen, scout_result))
    assert seen[0] == ("scout", tmp_path, vb.KVCO, "vco_bands")       # once, first, in the run folder
    known = {(8, vb.KVCO, 0.9): scout_result} if scout_result else {}
    assert sorted(seen[1:]) == [("vco_b0_7", list(range(8)), "vco_bands", 0.9, {}),
                                ("vco_b8_15", list(range(8, 16)), "vco_bands", 0.9, known)]
    assert set(res) == {(b, vb.KVCO, v) for b in range(16) for v in vb.VCTRL + vb.VCTRL_PLOT}
    if scout_result:
        assert res[(8, vb.KVCO, 0.9)] == scout_result
    assert (tmp_path / "vco_b0_7").is_dir() and (tmp_path / "vco_b8_15").is_dir()


def test_measure_fails_when_a_deck_fails(tmp_path):
    def fake(header, netlist, folder, vdd, pts, name, scale=None, known=None):
        if folder.name == "vco_b8_15":
            raise vb.curves.CurvesError("a deck failed")
        return {p: {"f_hz": 1e9, "duty_pct": 50.0} for p in pts}

    with pytest.raises(vb.curves.CurvesError):
        vb.measure(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, points_of=fake, scout_of=fake_scout([]))


def test_each_deck_runs_the_rows_points_first_in_their_order_then_the_plots(tmp_path):
    """The rows' points (VCTRL) lead each deck in the order they had before the plot's points were added, so
    each of them runs as before; the plot's points (VCTRL_PLOT) follow, and no figure reads them."""
    decks = {}

    def fake(header, netlist, folder, vdd, pts, name, scale=None, known=None):
        decks[folder.name] = list(pts)
        return {p: {"f_hz": 1e9 * (1 + p[0] / 10 + p[2] / 10), "duty_pct": 50.0} for p in pts}

    vb.measure(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, points_of=fake, scout_of=fake_scout([]))
    for name, bands in (("vco_b0_7", range(8)), ("vco_b8_15", range(8, 16))):
        rows = [(b, vb.KVCO, v) for b in bands for v in (0.6, 0.9, 1.2)]
        extra = [(b, vb.KVCO, v) for b in bands for v in (0.75, 1.05)]
        assert decks[name] == rows + extra


def test_figures_do_not_read_the_plots_points():
    res = {(b, vb.KVCO, v): {"f_hz": 1e9 * (1 + b / 10 + v / 10), "duty_pct": 50.0}
           for b in range(16) for v in vb.VCTRL}
    base = vb.figures(res)
    more = dict(res)
    more.update({(b, vb.KVCO, v): {"f_hz": 9e9, "duty_pct": 5.0} for b in range(16) for v in vb.VCTRL_PLOT})
    assert vb.figures(more) == base


def test_tuning_plot_writes_a_picture_and_fails_on_a_missing_point(tmp_path):
    vcs = tuple(sorted(vb.VCTRL + vb.VCTRL_PLOT))
    assert vcs == (0.6, 0.75, 0.9, 1.05, 1.2)
    res = {(b, vb.KVCO, v): {"f_hz": 1e9 * (0.3 + b / 12 + v / 5), "duty_pct": 50.0}
           for b in range(16) for v in vcs}
    png = tmp_path / "tuning.png"
    vb.plot_tuning(res, png, "tt", "-40")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    vb.plot_tuning(res, png, "?", "?", run_label="a label")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    del res[(5, vb.KVCO, 1.05)]
    with pytest.raises(vb.BenchError):
        vb.plot_tuning(res, tmp_path / "t2.png", "tt", "-40")
