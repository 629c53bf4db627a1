import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tairo.checks import row_change
from tairo.checks.row_change import RowChangeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "row_change"
RESULTS = ROOT / "study" / "row_change"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def table(**columns):
    return {name: np.asarray(values, dtype=float) for name, values in columns.items()}


# READING
def test_reads_a_table(tmp_path):
    path = write_table(tmp_path / "waves.txt", ["time", "v(col_out)"], [[0, 1.2], [1e-3, 1.3]])
    found = row_change.read_table(path)
    assert found["v(col_out)"][1] == pytest.approx(1.3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RowChangeError, match="cannot read"):
        row_change.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("time v(col_out)\n", "fewer than two"),
    ("time v(col_out)\n0 1.2\n1e-3\n", "fields"),
    ("time v(col_out)\n0 1.2\n1e-3 abc\n", "not a number"),
    ("time v(col_out)\n1e-3 1.2\n0 1.3\n", "backwards"),
    ("time v(col_out)\n0 1.2\n1e-3 nan\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(RowChangeError, match=reason):
        row_change.read_table(path)


def test_reads_figures_and_fails_without_them(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("gm_pair = 4.1e-05\nnoise\ngain_balance = -1.37e+02\n")
    assert row_change.read_figures(path) == {"gm_pair": 4.1e-05, "gain_balance": -137.0}
    path.write_text("Circuit: nothing printed\n")
    with pytest.raises(RowChangeError, match="no figures"):
        row_change.read_figures(path)
    path.write_text("gm_pair = fast\n")
    with pytest.raises(RowChangeError, match="not a number"):
        row_change.read_figures(path)
    with pytest.raises(RowChangeError, match="cannot read"):
        row_change.read_figures(tmp_path / "absent.txt")


def test_results_lines(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text("| table |\noverlap tt_m40 floating row=1 select_mv_1ms=0.0100\n"
                    "overlap ss_m40 floating row=1 select_mv_1ms=0.0200\n")
    assert row_change.read_results(path, "overlap", "ss_m40", "floating") == [
        {"row": 1, "select_mv_1ms": 0.02}]
    with pytest.raises(RowChangeError, match="no line"):
        row_change.read_results(path, "gap")
    path.write_text("overlap tt_m40 floating row=one\n")
    with pytest.raises(RowChangeError, match="not a number"):
        row_change.read_results(path, "overlap", "tt_m40", "floating")
    path.write_text("overlap tt_m40 floating row\n")
    with pytest.raises(RowChangeError, match="name=value"):
        row_change.read_results(path, "overlap", "tt_m40")


def test_sample_outside_the_record_fails():
    waves = table(time=[0, 1e-3], **{"v(col_out)": [1.2, 1.4]})
    assert row_change.sample(waves, "v(col_out)", 0.5e-3) == pytest.approx(1.3)
    with pytest.raises(RowChangeError, match="not recorded"):
        row_change.sample(waves, "v(col_out)", 1.1e-3)
    with pytest.raises(RowChangeError, match="no vector"):
        row_change.sample(waves, "v(col_n)", 0.5e-3)


def test_change_times():
    assert row_change.change_times(4, 2e-3) == pytest.approx([2e-3, 4e-3, 6e-3])
    with pytest.raises(RowChangeError):
        row_change.change_times(1, 2e-3)


# CASE 1
def test_jumps_of_the_new_row():
    # Row 1 is selected at 1 ms: pix rises 50 mV and ref 49 mV
    time = [0, 0.996e-3, 1.001e-3, 1.005e-3, 2e-3]
    waves = table(time=time,
                  **{"v(pix1)": [0.8, 0.8, 0.86, 0.85, 0.85],
                     "v(ref1)": [0.8, 0.8, 0.86, 0.849, 0.849],
                     "v(tail)": [0.23, 0.23, 0.05, 0.26, 0.26]})
    found = row_change.jumps(waves, [1e-3])
    assert found[0]["row"] == 1
    assert found[0]["pix_jump"] == pytest.approx(0.05)
    assert found[0]["ref_jump"] == pytest.approx(0.049)
    assert found[0]["difference"] == pytest.approx(0.001)
    assert found[0]["tail_least"] == pytest.approx(0.05)


def test_jumps_need_the_new_row_and_the_tail():
    waves = table(time=[0, 2e-3], **{"v(pix2)": [0.8, 0.8], "v(ref2)": [0.8, 0.8]})
    with pytest.raises(RowChangeError, match="no vector v\\(pix1\\)"):
        row_change.jumps(waves, [1e-3])
    waves = table(time=[0, 1e-3, 2e-3], **{"v(pix1)": [0.8, 0.8, 0.8], "v(ref1)": [0.8, 0.8, 0.8]})
    with pytest.raises(RowChangeError, match="no vector v\\(tail\\)"):
        row_change.jumps(waves, [1e-3])


def test_slope_of_a_sweep():
    delta = np.arange(-1e-3, 1e-3 + 1e-9, 50e-6)
    sweep = table(**{"v-sweep": delta, "v(col_out)": 1.2 - 100 * delta})
    slope = row_change.slope_at_zero(sweep)
    assert slope == pytest.approx(-100)
    assert row_change.gain_db(slope) == pytest.approx(40)


def test_slope_takes_the_point_at_zero():
    delta = np.arange(-1e-3, 1e-3 + 1e-9, 50e-6)
    sweep = table(**{"v-sweep": delta, "v(col_out)": 1.2 - 0.5 * np.tanh(400 * delta - 2)})
    expected = -200 / math.cosh(2) ** 2
    assert row_change.slope_at_zero(sweep) == pytest.approx(expected, rel=2e-3)


def test_sweep_that_misses_zero_fails():
    sweep = table(**{"v-sweep": [1e-3, 2e-3], "v(col_out)": [1.2, 1.1]})
    with pytest.raises(RowChangeError, match="zero"):
        row_change.slope_at_zero(sweep)
    with pytest.raises(RowChangeError):
        row_change.gain_db(0.0)


def test_gain_just_below_the_floor_is_a_miss():
    assert row_change.gain_misses({"a": 40.0, "b": 39.99}) == ["b"]
    assert row_change.gain_misses({"a": 40.01}) == []
    with pytest.raises(RowChangeError, match="no gains"):
        row_change.gain_misses({})


@pytest.mark.parametrize("gains", [{"a": 38.0, "b": 39.0}, {"b": 39.0, "a": 38.0}])
def test_gain_misses_least_first_in_either_order(gains):
    assert row_change.gain_misses(gains) == ["a", "b"]


# CASE 2
def settling(swing, tau, change=1e-3, stop=3e-3, floor=0.0):
    time = np.linspace(0, stop, 3001)
    after = np.clip(time - change, 0, None)
    residue = np.where(time < change, swing, swing * np.exp(-after / tau) + floor)
    base = table(time=time, **{"v(col_out)": np.full_like(time, 1.3)})
    signal = table(time=time, **{"v(col_out)": 1.3 + residue})
    return signal, base


def test_memory_of_a_single_pole():
    signal, base = settling(0.15, 100e-6)
    found = row_change.memory(signal, base, [1e-3], [100e-6, 300e-6])
    assert found[0]["swing"] == pytest.approx(0.15)
    assert found[0][100e-6] == pytest.approx(100 * math.exp(-1), rel=1e-3)
    assert found[0][300e-6] == pytest.approx(100 * math.exp(-3), rel=3e-3)


def test_memory_keeps_the_sign_for_a_row_below_balance():
    signal, base = settling(-0.2, 100e-6, floor=0.001)
    found = row_change.memory(signal, base, [1e-3], [1.5e-3])
    assert found[0][1.5e-3] == pytest.approx(-0.5, rel=1e-3)


def test_memory_needs_a_swing_of_5_mv():
    signal, base = settling(0.0049, 100e-6)
    with pytest.raises(RowChangeError, match="swings only"):
        row_change.memory(signal, base, [1e-3], [1e-3])
    signal, base = settling(0.0051, 100e-6)
    assert row_change.memory(signal, base, [1e-3], [100e-6])[0][100e-6] == pytest.approx(
        100 * math.exp(-1), rel=1e-3)


def test_settle_time_just_past_the_tolerance():
    # The residue crosses 1 mV at tau ln(150), 501 us after the change
    signal, base = settling(0.15, 100e-6)
    settle = row_change.settle_time(signal, base, 1e-3, 3e-3)
    assert settle == pytest.approx(100e-6 * math.log(150), abs=2e-6)
    # A floor of 1.01 mV never settles, and one of 0.99 mV does
    signal, base = settling(0.15, 100e-6, floor=0.00101)
    with pytest.raises(RowChangeError, match="not within"):
        row_change.settle_time(signal, base, 1e-3, 3e-3)
    signal, base = settling(0.15, 100e-6, floor=0.00099)
    assert row_change.settle_time(signal, base, 1e-3, 3e-3) < 2e-3


# CASE 3
def test_select_offsets():
    waves = table(time=[0, 2e-3], **{"v(col_out)": [1.3, 1.31], "v(col_n)": [1.3, 1.3]})
    assert row_change.select_offsets(waves, [0.5e-3], 0.5e-3) == pytest.approx([0.005])


@pytest.mark.parametrize("values", [[0.02, -0.05, 0.01], [-0.05, 0.01, 0.02]])
def test_greatest_keeps_the_sign_in_either_order(values):
    assert row_change.greatest(values) == -0.05


@pytest.mark.parametrize("values", [[41.0, 40.5], [40.5, 41.0]])
def test_least_in_either_order(values):
    assert row_change.least(values) == 40.5


def test_picks_from_nothing_fail():
    with pytest.raises(RowChangeError):
        row_change.greatest([])
    with pytest.raises(RowChangeError):
        row_change.least([])


# HAND CALCULATIONS
def test_hand_calculations_refuse_nonsense():
    with pytest.raises(RowChangeError):
        row_change.memory_by_hand(1e-3, 0, 40e-12, 40e-6)
    with pytest.raises(RowChangeError):
        row_change.select_by_hand(0.05, 137, -21e-12, 21e-12)


def test_select_by_hand_sign():
    # A larger ref capacitance leaves pix above ref, so col_out falls
    assert row_change.select_by_hand(0.05, 100, 20e-12, 20.2e-12) == pytest.approx(
        -100 * 0.05 * 0.2 / 20.2)


def spice(tmp_path, name, level):
    deck = (f"step through an RC\nVin in 0 pwl(0 {level} 1m {level} 1.0001m 0)\n"
            "R1 in col_out 1k\nC1 col_out 0 100n\n.control\nset wr_singlescale\n"
            "set wr_vecnames\ntran 1u 2m 0 1u\nwrdata out.txt v(col_out)\n.endc\n.end\n")
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, timeout=60,
                   check=True)
    return row_change.read_table(folder / "out.txt")


def test_memory_of_an_ngspice_rc_against_its_time_constant(tmp_path):
    signal, base = spice(tmp_path, "signal", 0.2), spice(tmp_path, "base", 0)
    found = row_change.memory(signal, base, [1e-3], [300e-6])
    assert found[0][300e-6] == pytest.approx(100 * math.exp(-3), rel=0.02)


# The figures below are from the committed runs of study/row_change at tt -40 C,
# and the capacitances, gm and gain from its operating point (caps.sp).
def operating_point():
    return row_change.read_figures(CASES / "caps_tt_m40.txt")


def test_memory_against_the_hand_calculation():
    op = operating_point()
    output_capacitance = 40e-12 + op["cout_load"] + op["cout_cascode"] + op["cout_conductance"] \
        + 31 * op["cout_idle_cascode"]
    expected = row_change.memory_by_hand(1e-3, abs(op["gain_balance"]), output_capacitance,
                                         op["gm_pair"])
    measured = row_change.read_results(RESULTS / "results_overlap.txt",
                                       "overlap", "tt_m40", "floating", "top")[0]
    assert measured["row"] == 1
    assert measured["memory_pct_1ms"] == pytest.approx(expected, rel=0.3)


def test_select_against_the_hand_calculation():
    op = operating_point()
    measured = row_change.read_results(RESULTS / "results_imbalance.txt", "imbalance", "tt_m40")
    pix_capacitance = op["cint"] + op["cgg_selected"]
    for entry in measured:
        expected = row_change.select_by_hand(entry["pix_jump_mv"] * 1e-3, abs(op["gain_balance"]),
                                             pix_capacitance,
                                             pix_capacitance + entry["extra_pf"] * 1e-12)
        assert entry["select_mv_1ms"] * 1e-3 == pytest.approx(expected, rel=0.15)
