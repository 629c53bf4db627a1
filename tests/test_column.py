import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tairo.checks import column
from tairo.primitives import mim
from tairo.checks.column import ColumnError

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["time", "v(col_out)", "v(col_n)", "v(row_a)", "v(row_b)"]
CHANGE = 50e-6
BACK = CHANGE + 2.55e-3
TIME_CONSTANT = 300e-6


def write_run(path, rows, names=NAMES):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def row_line(times, rises, falls, start_high):
    """Row lines as the bench draws them, 100 ns edges at 1.1 V."""
    level = np.full_like(times, 1.1 if start_high else 0.0)
    for time, rising in sorted([(rise, True) for rise in rises] + [(fall, False) for fall in falls]):
        edge = np.clip((times - time) / 100e-9, 0, 1)
        level = np.where(times >= time, 1.1 * (edge if rising else 1 - edge), level)
    return level


def run(stop, top=1.2, zero=1.2, b_level=1.2, back_level=1.2, col_n=1.2):
    """A run whose col_out decays from A's level to B's with TIME_CONSTANT after the
    change, and moves to back_level when A's row returns."""
    times = np.unique(np.concatenate([np.linspace(0, stop, 4001), [CHANGE, BACK]]))
    times = times[times <= stop]
    out = np.where(times < CHANGE, top, b_level + (top - b_level) * np.exp(-(times - CHANGE) / TIME_CONSTANT))
    out = np.where(times >= BACK, back_level, out)
    row_a = row_line(times, [BACK] if stop > BACK else [], [CHANGE + 1.1e-6], True)
    row_b = row_line(times, [CHANGE], [BACK + 1.1e-6] if stop > BACK else [], False)
    return {"time": times, "v(col_out)": out, "v(col_n)": np.full_like(times, col_n),
            "v(row_a)": row_a, "v(row_b)": row_b}


def pair_of_runs(**levels):
    top = run(2.47e-3, top=1.445, **levels)
    zero = run(4.65e-3, **levels)
    return top, zero


# READING
def test_reads_a_run(tmp_path):
    path = write_run(tmp_path / "column_top.txt", [[0, 1.2, 1.2, 1.1, 0], [1e-3, 1.3, 1.2, 0, 1.1]])
    found = column.read_run(path)
    assert found["v(col_out)"][1] == pytest.approx(1.3)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ColumnError, match="cannot read"):
        column.read_run(tmp_path / "column_top.txt")


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" ".join(NAMES) + "\n", "fewer than two"),
    (" ".join(NAMES) + "\n0 1.2 1.2 1.1 0\n1e-3 1.2 1.2 1.1\n", "fields"),
    (" ".join(NAMES) + "\n0 1.2 1.2 1.1 0\n1e-3 1.2 x 1.1 0\n", "not a number"),
    (" ".join(NAMES) + "\n0 1.2 1.2 1.1 0\n1e-3 nan 1.2 1.1 0\n", "not finite"),
    (" ".join(NAMES) + "\n1e-3 1.2 1.2 1.1 0\n0 1.2 1.2 1.1 0\n", "backwards"),
    ("frequency v(col_out) v(col_n) v(row_a) v(row_b)\n0 1.2 1.2 1.1 0\n1 1.2 1.2 1.1 0\n", "not time"),
    ("time v(col_out) v(col_n) v(row_a)\n0 1.2 1.2 1.1\n1e-3 1.2 1.2 1.1\n", "no vector v\\(row_b\\)"),
    ("\x00\xff" * 10, "not text"),
])
def test_garbled_run_fails(tmp_path, text, reason):
    path = tmp_path / "column_top.txt"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(ColumnError, match=reason):
        column.read_run(path)


# ROW CHANGES
def test_a_rise_starts_at_the_source_corner():
    top, zero = pair_of_runs()
    assert column.rises(zero, "v(row_b)") == [pytest.approx(CHANGE, abs=1e-12)]
    assert column.one_rise(zero, "v(row_a)", after=CHANGE) == pytest.approx(BACK, abs=1e-12)
    # row_a starts high, which is no rise
    assert column.rises(top, "v(row_a)") == []


def test_a_row_line_that_never_rises_fails():
    top, zero = pair_of_runs()
    zero["v(row_b)"] = np.zeros_like(zero["time"])
    with pytest.raises(ColumnError, match="never rises"):
        column.figures(top, zero)


def test_b_selected_at_different_times_fails():
    top, zero = pair_of_runs()
    top["time"] = top["time"] + 1e-6
    with pytest.raises(ColumnError, match="different times"):
        column.figures(top, zero)


def test_a_not_selected_again_fails():
    top, zero = pair_of_runs()
    zero = run(2.6e-3)
    with pytest.raises(ColumnError, match="rises 0 times"):
        column.figures(top, zero)


def test_a_run_too_short_for_the_row_time_fails():
    top, zero = pair_of_runs()
    short = {name: vector[top["time"] <= 1.5e-3] for name, vector in top.items()}
    with pytest.raises(ColumnError, match="not recorded"):
        column.figures(short, zero)


# FIGURES
def test_memory_of_a_single_pole():
    top, zero = pair_of_runs()
    found = column.figures(top, zero)
    assert found["swing"] == pytest.approx(0.245, abs=1e-6)
    assert found["memory"] == pytest.approx(math.exp(-2.05e-3 / TIME_CONSTANT), rel=1e-3)
    # 1 mV of 245 mV is left after ln(245) time constants, to the next sample
    assert found["settle"] == pytest.approx(TIME_CONSTANT * math.log(245), abs=1e-6)


def test_memory_keeps_its_sign():
    # A below zero, and B's remainder on the same side, is a positive share
    top, zero = pair_of_runs()
    top["v(col_out)"] = 2 * 1.2 - top["v(col_out)"]
    assert column.figures(top, zero)["memory"] == pytest.approx(math.exp(-2.05e-3 / TIME_CONSTANT), rel=1e-3)
    # A remainder on the far side is negative
    top["v(col_out)"] = np.where(top["time"] > CHANGE + 1e-3, 1.2 + 1e-4, top["v(col_out)"])
    assert column.figures(top, zero)["memory"] < 0


def test_a_swing_too_small_fails():
    top, zero = pair_of_runs()
    top["v(col_out)"] = np.where(top["time"] <= CHANGE, 1.2 + 0.019, top["v(col_out)"])
    with pytest.raises(ColumnError, match="only 19.000 mV"):
        column.figures(top, zero)


@pytest.mark.parametrize("b_level, back_level, expected", [
    (1.2015, 1.1995, 1.5), (1.1995, 1.2015, 1.5), (1.1985, 1.2005, -1.5), (1.2005, 1.1985, -1.5)])
def test_selection_offset_is_the_greater_with_its_sign(b_level, back_level, expected):
    top, zero = pair_of_runs(b_level=b_level, back_level=back_level)
    found = column.figures(top, zero)
    # B's reading keeps a thousandth of A's level at zero, a few microvolts
    assert found["select"] * 1e3 == pytest.approx(expected, abs=5e-3)
    assert found["selections"]["A to B"] == pytest.approx(b_level - 1.2, abs=5e-6)
    assert found["selections"]["B to A"] == pytest.approx(back_level - 1.2, abs=5e-6)


def test_settled_from_the_start_reads_zero():
    top, zero = pair_of_runs()
    top["v(col_out)"] = np.where(top["time"] > CHANGE, zero["v(col_out)"][:len(top["time"])], 1.445)
    assert column.settle_time(top, zero, CHANGE) == 0.0


def test_not_settled_by_the_end_reads_none():
    top, zero = pair_of_runs()
    top["v(col_out)"] = np.where(top["time"] > CHANGE, 1.2 + 1.5e-3, 1.445)
    assert column.settle_time(top, zero, CHANGE) is None
    assert "no row_settle_ms" in column.report(column.figures(top, zero))


def test_a_zero_run_shorter_than_the_top_run_fails():
    top, zero = pair_of_runs()
    with pytest.raises(ColumnError, match="ends before"):
        column.settle_time(zero, top, CHANGE)


def test_time_constant_of_a_single_pole():
    top, zero = pair_of_runs()
    assert column.time_constant(top, zero, CHANGE) == pytest.approx(TIME_CONSTANT, rel=1e-3)
    # A remainder below zero decays the same way
    top["v(col_out)"] = 2 * 1.2 - top["v(col_out)"]
    assert column.time_constant(top, zero, CHANGE) == pytest.approx(TIME_CONSTANT, rel=1e-3)


@pytest.mark.parametrize("early, late, reason", [
    (1.0e-3, 0.3e-3, "not at a time and a later one"),
    (0.3e-3, 0.3e-3, "not at a time and a later one"),
    (-0.1e-3, 1.0e-3, "not at a time and a later one"),
])
def test_time_constant_read_out_of_order_fails(early, late, reason):
    top, zero = pair_of_runs()
    with pytest.raises(ColumnError, match=reason):
        column.time_constant(top, zero, CHANGE, early, late)


def test_time_constant_of_no_decay_fails():
    top, zero = pair_of_runs()
    # The remainder crosses zero between the two readings
    crossed = dict(top, **{"v(col_out)": np.where(top["time"] > CHANGE + 0.5e-3, 1.2 - 1e-3, top["v(col_out)"])})
    with pytest.raises(ColumnError, match="no decay"):
        column.time_constant(crossed, zero, CHANGE)
    # The remainder grows, in both orders of the two runs
    growing = dict(top, **{"v(col_out)": np.where(top["time"] > CHANGE, 1.2 + 1e-3 + (top["time"] - CHANGE),
                                                 top["v(col_out)"])})
    with pytest.raises(ColumnError, match="grows"):
        column.time_constant(growing, zero, CHANGE)
    with pytest.raises(ColumnError, match="grows"):
        column.time_constant(zero, growing, CHANGE)


def test_jump_of_a_node():
    table = {"time": np.array([0.0, 1e-3, 2e-3]), "v(pix_b)": np.array([0.8, 0.8, 0.9])}
    assert column.selection_jump(table, "v(pix_b)", 1e-3, after=1e-3) == pytest.approx(0.1)


# COMMAND
def test_command_prints_figures(tmp_path):
    top, zero = pair_of_runs()
    for name, table in (("column_top.txt", top), ("column_zero.txt", zero)):
        write_run(tmp_path / name, np.column_stack([table[key] for key in NAMES]))
    result = subprocess.run([sys.executable, "-m", "tairo.checks.column", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "memory_pct = 0.10" in result.stdout
    assert "select_mv = 0\n" in result.stdout
    assert "row_settle_ms = 1.65" in result.stdout


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_command_fails_on_a_missing_or_garbled_run(tmp_path, broken):
    top, zero = pair_of_runs()
    write_run(tmp_path / "column_top.txt", np.column_stack([top[key] for key in NAMES]))
    if broken == "garbled":
        (tmp_path / "column_zero.txt").write_text("time v(col_out)\n0 1.2\n1e-3\n")
    result = subprocess.run([sys.executable, "-m", "tairo.checks.column", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "column_zero.txt" in result.stderr


def test_command_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as failure:
        column.main([])
    assert failure.value.code != 0


# HAND CALCULATIONS
def test_memory_by_hand_is_one_time_constant_per_a_c_over_gm():
    # A = 100, C = 100 pF and gm = 50 uS give 200 us
    assert column.memory_by_hand(100, 50e-6, 100e-12, delay=200e-6) == pytest.approx(100 / math.e)
    assert column.settle_by_hand(100, 50e-6, 100e-12, swing=math.e * 1e-3) == pytest.approx(200e-6)
    with pytest.raises(ColumnError):
        column.memory_by_hand(100, -50e-6, 100e-12)
    with pytest.raises(ColumnError):
        column.settle_by_hand(100, 50e-6, 100e-12, swing=0.5e-3)


def test_select_by_hand_signs():
    # An offset alone leaves +A vos, and more capacitance on ref leaves pix above
    # ref after a rising jump, which pulls col_out down
    assert column.select_by_hand(100, 20e-6, 0.1, 80e-12, 80e-12) == pytest.approx(2e-3)
    assert column.select_by_hand(100, 0, 0.1, 80e-12, 80.08e-12) == pytest.approx(-100 * 0.1 * 0.08 / 80.08)
    with pytest.raises(ColumnError):
        column.select_by_hand(100, 0, 0.1, 0, 80e-12)


def test_row_time_is_the_bench_s():
    deck = (ROOT / "benches" / "column.sp").read_text()
    found = re.search(r"^\.param row_time=([0-9.]+)m ", deck, re.M)
    assert float(found.group(1)) * 1e-3 == pytest.approx(column.ROW_TIME, rel=1e-12)


# HAND COMPARISON
CASE = ROOT / "tests" / "cases" / "column" / "hand_tt_m40.toml"


def recorded():
    return tomllib.loads(CASE.read_text())


def test_hand_time_constant_and_settling_against_the_bench():
    case = recorded()
    op, bench = case["op"], case["bench"]
    time_constant = op["gain"] * op["cout"] / op["gm_pair"]
    assert time_constant * 1e6 == pytest.approx(bench["time_constant_us"], rel=0.05)
    settle = column.settle_by_hand(op["gain"], op["gm_pair"], op["cout"], bench["swing_mv"] * 1e-3)
    assert settle * 1e3 == pytest.approx(bench["row_settle_ms"], rel=0.05)


def test_hand_memory_against_the_bench():
    # The remainder at the row time is e^-8.9 of the swing, so 10 % in the time
    # constant moves it by a factor of 2.4. The bench read 1.14 times the hand figure.
    case = recorded()
    op, bench = case["op"], case["bench"]
    memory = column.memory_by_hand(op["gain"], op["gm_pair"], op["cout"])
    assert 0.8 < bench["memory_pct"] / memory < 1.25


def test_hand_selection_offset_against_the_bench():
    case = recorded()
    op, bench, imbalance = case["op"], case["bench"], case["imbalance"]
    cint = mim.by_hand(19.4, 24.4, 4, 2) * 1e-12
    pix = cint + op["cgg_pix"]
    # Matched pixels and a schematic core without offset leave nothing by hand,
    # and the bench reads a fraction of a microvolt
    assert column.select_by_hand(op["gain"], op["offset_v"], bench["jump_mv"] * 1e-3, pix,
                                 cint + op["cgg_ref"]) == 0
    assert abs(bench["select_mv"]) < 1e-3
    # With 80 fF more on ref the bench read 0.80 times the hand figure. pix - ref
    # was 113 uV 10 us after the selection against 134 uV by hand, because the
    # differential capacitance of pix at 10 kHz is 93 pF and not Cint + Cgg, 79 pF.
    # It fell to 106 uV as col_out settled, through the cascode's coupling of
    # col_out back onto pix.
    ref = pix + imbalance["extra_ref_ff"] * 1e-15
    hand = column.select_by_hand(op["gain"], op["offset_v"], imbalance["jump_mv"] * 1e-3, pix, ref)
    assert 0.7 < imbalance["select_mv"] * 1e-3 / hand < 1.3


# HAND COMPARISON ON THE EXTRACTED CELLS
EXTRACTED = ROOT / "tests" / "cases" / "column" / "hand_extracted_tt_m40.toml"


def extracted():
    return tomllib.loads(EXTRACTED.read_text())


def dcgain(case):
    return 10 ** (case["gain"]["dcgain_db"] / 20)


def output_capacitance(case):
    return case["core"]["cout_1k"] + case["rows"]["cout"]


def test_extracted_capacitance_on_col_out_is_a_capacitance():
    case = extracted()
    core = case["core"]
    # The admittance's imaginary part over omega stays within 0.1 % from 100 Hz to 10 kHz
    assert core["cout_100"] == pytest.approx(core["cout_1k"], rel=1e-3)
    assert core["cout_10k"] == pytest.approx(core["cout_1k"], rel=1e-3)
    # Ccol's gate carries it, the extracted wiring and the other rows add 0.6 %
    wiring = (case["wiring"]["core_col_out_ff"] + case["wiring"]["pixel_col_out_ff"]) * 1e-15
    assert wiring + case["rows"]["cout"] < 0.01 * output_capacitance(case)


def test_extracted_output_resistance_is_gain_over_transconductance():
    # 1 / gout from the AC run and A / gm from the dcgain bench and the held
    # step of pix are two roads to Rout
    case = extracted()
    core = case["core"]
    assert 1 / core["gout"] == pytest.approx(dcgain(case) / core["gm_at_vant"], rel=0.01)
    assert core["gain_at_vant"] == pytest.approx(dcgain(case), rel=1e-3)
    assert core["jump_reached"] * 1e3 == pytest.approx(case["bench"]["jump_b_mv"], rel=1e-3)


def test_extracted_time_constant_and_settling_against_the_bench():
    # The bench reads 0.92 of the hand time constant and 0.96 of its settling time
    case = extracted()
    bench = case["bench"]
    gain, capacitance, transconductance = dcgain(case), output_capacitance(case), case["core"]["gm_at_vant"]
    time_constant = gain * capacitance / transconductance
    assert 0.8 < bench["time_constant_us"] * 1e-6 / time_constant < 1.05
    settle = column.settle_by_hand(gain, transconductance, capacitance, bench["swing_mv"] * 1e-3)
    for figure in [bench["row_settle_ms"]] + case["repeats"]["row_settle_ms"]:
        assert 0.85 < figure * 1e-3 / settle < 1.1


def test_extracted_time_constant_with_the_gate_following_col_out():
    # B's floating pix follows col_out by 0.069 %, which adds A times that to
    # the loop that settles col_out. At the jump's level this takes the hand
    # time constant to within 1 % of the bench's.
    case = extracted()
    bench, core = case["bench"], case["core"]
    follow = bench["follow_uv"] * 1e-6 / (bench["follow_remainder_mv"] * 1e-3)
    time_constant = core["gain"] * output_capacitance(case) / core["gm_pair"] / (1 + core["gain"] * follow)
    assert bench["time_constant_us"] * 1e-6 == pytest.approx(time_constant, rel=0.03)


def test_extracted_memory_against_the_bench():
    # The remainder at the row time is e^-8.3 of the swing by hand, so 8 % in
    # the time constant is a factor of 1.9 in the memory. The three runs of the
    # bench read 0.53 to 0.62 of the hand figure.
    case = extracted()
    memory = column.memory_by_hand(dcgain(case), case["core"]["gm_at_vant"], output_capacitance(case))
    for figure in [case["bench"]["memory_pct"]] + case["repeats"]["memory_pct"]:
        assert 0.4 < figure / memory < 0.8


def imbalance_by_hand(case, extra):
    pixel = case["pixel"]
    return column.select_by_hand(dcgain(case), 0, case["bench"]["jump_b_mv"] * 1e-3, pixel["pix_pf"] * 1e-12,
                                 pixel["ref_pf"] * 1e-12 + extra)


def test_extracted_imbalance_against_the_bench():
    # 80 fF more on B's ref moves A to B by 0.71 of the hand figure. pix - ref
    # moved by 0.79 of it 10 us after the selection, and col_out then follows
    # pix - ref at the gain at the jump's level.
    case = extracted()
    bench, imbalance = case["bench"], case["imbalance"]
    extra = imbalance["extra_ref_ff"] * 1e-15
    hand = imbalance_by_hand(case, extra) - imbalance_by_hand(case, 0)
    change = (imbalance["select_a_to_b_mv"] - bench["select_a_to_b_mv"]) * 1e-3
    assert 0.55 < change / hand < 0.9
    difference = (imbalance["difference_b_uv"] - bench["difference_b_uv"]) * 1e-6
    assert 0.65 < difference / (-hand / dcgain(case)) < 0.95
    read = (imbalance["difference_b_read_uv"] - bench["difference_b_read_uv"]) * 1e-6
    assert change == pytest.approx(-case["core"]["gain"] * read, rel=0.05)


@pytest.mark.parametrize("selection", [
    pytest.param("a_to_b", marks=pytest.mark.xfail(strict=True, reason=(
        "by hand A's offset and the pixel's 2.51 fF more on ref leave -0.40 mV at B's selection, and the "
        "bench reads +0.21 mV. At B's jump of 130 mV the imbalance is 4.4 uV at the input, of the order "
        "of what the hand figure leaves out: B's own offset, the unequal moves of col_out and col_n fed "
        "back onto pix and ref, and the pixel's other small differences"))),
    "b_to_a",
])
def test_extracted_design_selection_offset_against_the_bench(selection):
    # A's jump at its return is -57 mV, so the same imbalance leaves col_out
    # high. The bench reads 1.67 times the hand figure there.
    case = extracted()
    bench, pixel = case["bench"], case["pixel"]
    jump = bench["jump_b_mv" if selection == "a_to_b" else "jump_a_mv"] * 1e-3
    hand = column.select_by_hand(dcgain(case), case["gain"]["offset_mv"] * 1e-3, jump, pixel["pix_pf"] * 1e-12,
                                 pixel["ref_pf"] * 1e-12)
    assert 1.0 < bench[f"select_{selection}_mv"] * 1e-3 / hand < 2.5


def test_imbalance_deck_is_the_bench_with_one_capacitor():
    bench = (ROOT / "benches" / "column.sp").read_text().splitlines()
    deck = (ROOT / "tests" / "cases" / "column" / "column_ref_80f.sp").read_text().splitlines()
    assert deck[0].startswith(bench[0])
    start = deck.index(bench[1])
    assert all(line.startswith("* ") for line in deck[1:start])
    added = [line for line in deck[start:] if line not in bench]
    assert added == ["Cimbalance ref_b vss 80f"]
    assert [line for line in deck[start:] if line != added[0]] == bench[1:]
