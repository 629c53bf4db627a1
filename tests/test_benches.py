import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parent.parent
PORTS = "vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail"
SPICE_OPTIONS = tomllib.loads((ROOT / "signoff" / "column.toml").read_text())["spice"]["options"]


def run_bench(name, stand_in, tmp_path, with_log=False):
    """Run a bench on a linear stand-in for the readout core, as signoff would
    run it on the cell: the deck with {vdd} defined and the cell appended, and
    with the configuration's spice options. with_log returns the bench's
    output as well."""
    (tmp_path / "bias.spice").write_text(".param vant=0.8 ibias_col=1.5u vcas=1.1 vkeep=0.65\n")
    # Idle rows that load nothing but the tail, by 1 GOhm each
    (tmp_path / "pixel_pair.spice").write_text(
        ".subckt pixel_pair col_out col_n tail pix ref row vkeep vss\nRidle tail vss 1g\n.ends\n")
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    deck = deck.replace("$ROOT/build/netlist/bias.spice", str(tmp_path / "bias.spice"))
    deck = deck.replace("$ROOT/build/netlist/pixel_pair.spice", str(tmp_path / "pixel_pair.spice"))
    title, rest = deck.split("\n", 1)
    stand_in = f".subckt readout_core {PORTS}\n{stand_in}\nRtail tail vss 1meg\n.ends\n"
    deck = f"{title}\n.param vdd=1.8\n.options {SPICE_OPTIONS}\n{stand_in}{rest}"
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|error:", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {name}:\n{log[-2000:]}")
    figures = {k: float(v) for k, v in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}
    # signoff takes no figure that is not a finite number
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"{name} = {value} is not a finite number")
    return (figures, result.stdout) if with_log else figures


def test_dcgain_reads_a_gain_of_100_as_40_db(tmp_path):
    figures = run_bench("dcgain", "Ecol col_out 0 value={1.2 - 100*(v(pix)-v(ref))}\n"
                        "Rn col_n 0 1meg", tmp_path)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)


def test_dcgain_takes_the_slope_at_balance(tmp_path):
    # A tanh stand-in whose slope at pix = ref is 200 sech(2)^2, about 14.1, and
    # higher everywhere else in the sweep
    figures = run_bench("dcgain", "Ecol col_out 0 value={1.2 - 0.5*tanh(400*(v(pix)-v(ref)) - 2)}\n"
                        "Rn col_n 0 1meg", tmp_path)
    expected = 20 * math.log10(200 / math.cosh(2) ** 2)
    assert figures["gain_db"] == pytest.approx(expected, abs=0.02)


def test_op_counts_vdd_and_not_the_bias_input(tmp_path):
    figures = run_bench("op", "Rload vdd vss 600k\nRbias ibias_col vss 100k\n"
                        "Rn col_n vss 1meg\nRo col_out vss 1meg", tmp_path)
    # 1.8 V over 600 kOhm
    assert figures["icol_ua"] == pytest.approx(3.0, rel=1e-4)


def test_supply_reads_one_percent_as_40_db(tmp_path):
    # The bias input is loaded as the core's mirror loads it. Left open, it makes
    # the matrix singular, and KLU then returns a zero AC solution.
    figures = run_bench("supply", "Ecol col_out 0 value={1.2 + 0.01*(v(vdd)-1.8)}\n"
                        "Rn col_n 0 1meg\nRbias ibias_col vss 100k", tmp_path)
    assert figures["rejection_1k_db"] == pytest.approx(40.0, abs=0.01)


def resonator_ringing(resistance, inductance, capacitance):
    """The bench's figure for a parallel RLC on col_n, from scipy's integrator."""
    def slope(t, state):
        voltage, current = state
        kick = 100e-9 if 20e-6 <= t < 21e-6 else 0.0
        return [(kick - voltage / resistance - current) / capacitance, voltage / inductance]
    times = np.linspace(20e-6, 60e-6, 40001)
    solution = solve_ivp(slope, (0, 60e-6), [0.0, 0.0], t_eval=times, max_step=10e-9,
                         rtol=1e-9, atol=1e-15)
    voltage = solution.y[0]
    peak = voltage.max()
    trough = voltage[times >= 21.1e-6].min()
    return max(0.0, -100 * trough / peak)


@pytest.mark.parametrize("damping", [0.3, 0.5])
def test_level_ringing_of_a_known_resonator(tmp_path, damping):
    frequency = 50e3
    capacitance = 100e-12
    inductance = 1 / ((2 * math.pi * frequency) ** 2 * capacitance)
    resistance = 1 / (2 * damping) * math.sqrt(inductance / capacitance)
    figures = run_bench("level", f"C1 col_n 0 {capacitance}\nL1 col_n 0 {inductance}\n"
                        f"R1 col_n 0 {resistance}\nRo col_out 0 1meg", tmp_path)
    expected = resonator_ringing(resistance, inductance, capacitance)
    assert 10 < expected < 60
    assert figures["ring_pct"] == pytest.approx(expected, abs=0.5)


def test_level_reads_no_ringing_when_overdamped(tmp_path):
    figures = run_bench("level", "C1 col_n 0 100p\nR1 col_n 0 100k\nRo col_out 0 1meg", tmp_path)
    assert figures["ring_pct"] == 0


# OFFSET
# col_n held at 1.2 V, and col_out falling as pix rises above ref, as in the core
HELD_COL_N = "Vn col_n 0 1.2\n"


@pytest.mark.parametrize("offset", [2e-3, -1.5e-3])
def test_offset_reads_a_known_offset(tmp_path, offset):
    figures = run_bench("offset", f"Ecol col_out 0 value={{1.2 - 100*(v(pix)-v(ref)-({offset}))}}\n"
                        + HELD_COL_N, tmp_path)
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, abs=1e-4)


@pytest.mark.parametrize("gain", [40, 300])
def test_offset_secant_lands_near_the_core_gain(tmp_path, gain):
    # The secant's first step assumes a gain of 100, so either gain takes it
    # more than two ops, and the bracket search is not needed
    figures, log = run_bench("offset", f"Ecol col_out 0 value={{1.2 - {gain}*tanh(v(pix)-v(ref)-0.3m)}}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert figures["vos_mv"] == pytest.approx(0.3, abs=1e-4)
    ops = int(re.search(r"^secant: col_out within 10 uV of col_n after (\d+) ops", log, re.M).group(1))
    assert 2 < ops <= 5
    assert "bracket:" not in log


@pytest.mark.parametrize("offset, path", [(0.99e-3, "secant:"), (1.01e-3, "bracket: the secant stopped after 1 ops")])
def test_offset_hands_col_out_far_from_col_n_to_the_bracket_search(tmp_path, offset, path):
    # At a gain of 100 these put col_out just inside and just past 0.1 V from
    # col_n at zero input
    figures, log = run_bench("offset", f"Ecol col_out 0 value={{1.2 - 100*(v(pix)-v(ref)-{offset})}}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, abs=1e-4)
    assert path in log


def test_offset_finds_the_crossing_when_col_out_sits_on_a_rail(tmp_path):
    # At zero input col_out sits on its rail 0.5 V above col_n, which over the
    # gain of 200 at the crossing reads 2.5 mV. The crossing is at 20 mV.
    figures, log = run_bench("offset", "Ecol col_out 0 value={1.2 - 0.5*tanh(400*(v(pix)-v(ref)-20m))}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert figures["vos_mv"] == pytest.approx(20.0, abs=1e-3)
    assert "bracket: the secant stopped after 1 ops" in log
    # Steps of 1, 2, 4, 8 and 16 mV stay under the crossing, and 32 mV passes it
    assert "bracket: col_out passes col_n between 0.016 V and 0.032 V after 7 ops" in log
    assert "false position: col_out within 10 uV" in log


@pytest.mark.parametrize("offset", [-20e-3, -0.15])
def test_offset_brackets_a_crossing_below_zero_input(tmp_path, offset):
    figures, log = run_bench("offset", f"Ecol col_out 0 value={{1.2 - 0.5*tanh(400*(v(pix)-v(ref)-({offset})))}}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
    assert "bracket: the secant stopped after 1 ops" in log


def test_offset_hands_a_stalled_secant_to_the_bracket_search(tmp_path):
    # col_out sits on a rail 80 mV above col_n, near enough for the secant,
    # which then finds no slope. The crossing is at 20 mV.
    figures, log = run_bench("offset", "Ecol col_out 0 value={1.2 - 0.08*tanh(400*(v(pix)-v(ref)-20m))}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert figures["vos_mv"] == pytest.approx(20.0, abs=1e-3)
    assert "bracket: the secant stopped after 2 ops" in log
    assert "false position: col_out within 10 uV" in log


@pytest.mark.parametrize("crossing, found", [(0.19, True), (0.21, False)])
def test_offset_reaches_0_2_v_either_side(tmp_path, crossing, found):
    figures = run_bench("offset", f"Ecol col_out 0 value={{1.2 - 10*(v(pix)-v(ref)-{crossing})}}\n"
                        + HELD_COL_N, tmp_path)
    if found:
        assert figures["vos_mv"] == pytest.approx(crossing * 1e3, abs=1e-2)
    else:
        assert "vos_mv" not in figures


def test_offset_without_a_crossing_prints_nothing(tmp_path):
    figures = run_bench("offset", "Ecol col_out 0 value={1.5 + 0.1*tanh(400*(v(pix)-v(ref)))}\n"
                        + HELD_COL_N, tmp_path)
    assert "vos_mv" not in figures


@pytest.mark.parametrize("closest, found", [(90e-6, True), (110e-6, False)])
def test_offset_confirms_col_out_within_0_1_mv_of_col_n(tmp_path, closest, found):
    # col_out comes down towards col_n as pix rises and stays `closest` above
    # it, so neither the secant nor the bracket search lands within 10 uV, and
    # the nearest op decides
    figures, log = run_bench("offset", f"Ecol col_out 0 value={{1.2 + {closest} + 0.05*(1 - tanh(100*(v(pix)-v(ref))))}}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert ("vos_mv" in figures) == found
    assert "bracket: the secant stopped after 5 ops" in log


def test_offset_takes_no_op_whose_col_n_has_collapsed(tmp_path):
    # col_out and col_n both at the tail's level, as a second solution of the
    # faulted core has them, look balanced but are no crossing
    figures, log = run_bench("offset", "Ecol col_out 0 value={0.33 + 1u*tanh(v(pix)-v(ref))}\n"
                             "Vn col_n 0 0.33\n", tmp_path, with_log=True)
    assert "vos_mv" not in figures
    assert "secant:" not in log


def test_offset_closes_the_bracket_past_ops_whose_col_n_has_collapsed(tmp_path):
    # Past 25 mV the stand-in's col_n falls to 0.33 V, as the faulted core's second
    # solution has it, so the bracket's far end is no valid op. The crossing is at
    # 20 mV.
    figures, log = run_bench("offset", "Ecol col_out 0 value={1.2 - 0.5*tanh(400*(v(pix)-v(ref)-20m))}\n"
                             "Bn col_n 0 V = {(v(pix)-v(ref)) > 25m ? 0.33 : 1.2}\n", tmp_path, with_log=True)
    assert figures["vos_mv"] == pytest.approx(20.0, abs=1e-3)
    assert "false position: col_out within 10 uV" in log


# NOISE
def test_noise_of_the_dump_state_channels(tmp_path):
    # The detectors' channels as 3 kOhm from vant and vant_ref, each with 8 pF,
    # and a gain of 100 on pix - ref, so col_out carries 100 times the noise of
    # the two channels, each band-limited by its 8 pF
    figures = run_bench("noise", "Rpix vant pix 3k\nRref vant_ref ref 3k\nCpix pix vss 8p\n"
                        "Cref ref vss 8p\nEcol col_out 0 value={1.2 - 100*(v(pix)-v(ref))}\n"
                        "Rn col_n 0 1meg", tmp_path)
    kelvin = 300.15
    resistance, capacitance = 3e3, 8e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    side = 4 * 1.380649e-23 * kelvin * resistance * corner * (math.atan(1e5 / corner) - math.atan(1 / corner))
    expected = 100 * math.sqrt(2 * side) * 1e6
    assert figures["col_out_uvrms"] == pytest.approx(expected, rel=0.01)
    # The specification's figure is at the buffer's output, which the core lacks
    assert "vout_uvrms" not in figures


def test_noise_bench_holds_both_detectors_in_the_dump_state():
    deck = (ROOT / "benches" / "noise.sp").read_text()
    assert re.search(r"^Vrst rst 0 \{vdd\}$", deck, re.M)
    assert re.search(r"^Vrstref rst_ref 0 \{vdd\}$", deck, re.M)


# FAULTS OF THE BENCHES
def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench("dcgain", "", tmp_path)


@pytest.mark.parametrize("name, figure", [("offset", "vos_mv"), ("noise", "col_out_uvrms")])
def test_bench_on_a_cell_that_leaves_col_out_undriven_gives_no_figure(tmp_path, name, figure):
    try:
        figures = run_bench(name, "", tmp_path)
    except RuntimeError:
        return
    assert figure not in figures


@pytest.mark.parametrize("name", ["supply", "level", "op", "dcgain", "offset", "noise", "column"])
def test_no_core_bench_adds_a_column_capacitor(name):
    # Ccol is drawn in the core, so a second one on col_out would count twice
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0][0] in "Cc":
            assert "col_out" not in words[1:3], line


# COLUMN
CORE_PORTS = "vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail"
PIXEL_PORTS = "pix ref vant vant_ref rst rst_ref row vkeep tail col_out col_n vss"
# pix and ref follow vant and vant_ref through 1 kOhm while rst is high
FRONT_END = ("Gdump pix vant cur={(v(pix) - v(vant)) * v(rst) / 1.8 * 1m}\n"
             "Gdump_ref ref vant_ref cur={(v(ref) - v(vant_ref)) * v(rst_ref) / 1.8 * 1m}\n"
             "Cpix pix vss 10p\nCref ref vss 10p\n")


def pair(offset=0.0, transconductance=50e-6, gain=100.0, swing=None):
    """A selected pair's current out of col_out, so that col_out - col_n settles
    to -gain (pix - ref - offset), or to a tanh of that which stops at swing."""
    difference = f"(v(pix) - v(ref) - ({offset}))"
    if swing is not None:
        difference = f"{swing / gain} * tanh({gain / swing} * {difference})"
    return f"Gpair col_out col_n cur={{{transconductance} * {difference} * v(row) / 1.1}}\n"


def column_load(time_constant, transconductance=50e-6, gain=100.0):
    """col_n held at 1.2 V, and col_out loaded by gm / gain and the capacitance
    that gives the time constant."""
    capacitance = time_constant * transconductance / gain
    return (f"Vn col_n vss 1.2\nGload col_out col_n cur={{{transconductance / gain} * "
            f"(v(col_out) - v(col_n))}}\nCcol col_out vss {capacitance}\nRtail tail vss 1meg\n")


def run_column(core, pixel, tmp_path):
    """The column bench on stand-ins for the core and the pixel, with the
    configuration's spice options, and tairo.checks.column on its waveforms.
    Returns the figures, the bench's log and the module's report or error."""
    (tmp_path / "bias.spice").write_text(".param vant=0.8 ibias_col=1.5u vcas=1.1 vkeep=0.65\n")
    (tmp_path / "pixel_pair.spice").write_text(
        ".subckt pixel_pair col_out col_n tail pix ref row vkeep vss\nRidle tail vss 1g\n.ends\n")
    deck = (ROOT / "benches" / "column.sp").read_text()
    deck = deck.replace("$ROOT/build/netlist/bias.spice", str(tmp_path / "bias.spice"))
    deck = deck.replace("$ROOT/build/netlist/pixel_pair.spice", str(tmp_path / "pixel_pair.spice"))
    title, rest = deck.split("\n", 1)
    cells = (f".subckt readout_core {CORE_PORTS}\n{FRONT_END}{core}.ends\n"
             f".subckt pixel {PIXEL_PORTS}\n{FRONT_END}{pixel}.ends\n")
    deck = f"{title}\n.param vdd=1.8\n.options {SPICE_OPTIONS}\n{cells}{rest}"
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|error:", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on column:\n{log[-2000:]}")
    figures = {k: float(v) for k, v in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}
    post = subprocess.run([sys.executable, "-m", "tairo.checks.column", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    if post.returncode == 0:
        figures.update({k: float(v) for k, v in re.findall(r"^(\w+)\s+=\s+(\S+)", post.stdout, re.M)})
    return figures, log, post.stdout + post.stderr


def column_limits():
    specs = tomllib.loads((ROOT / "signoff" / "column.toml").read_text())["spec"]
    return {spec["figure"]: spec for spec in specs if spec["figure"].startswith("column.")}


def within(limits, figure, value):
    spec = limits[f"column.{figure}"]
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


ROW_TIME = 2.05e-3
# A's row falls 1.1 us after B's rises, so B takes over about then
TAKE_OVER = 1.15e-6


@pytest.mark.parametrize("memory_pct, passes", [(0.49, True), (0.51, False)])
def test_column_memory_of_a_single_pole(tmp_path, memory_pct, passes):
    time_constant = (ROW_TIME - TAKE_OVER) / math.log(100 / memory_pct)
    figures, log, report = run_column(pair() + column_load(time_constant), pair(), tmp_path)
    assert "trim: col_out within 5 mV" in log
    assert figures["memory_pct"] == pytest.approx(memory_pct, rel=3e-3)
    assert within(column_limits(), "memory_pct", figures["memory_pct"]) == passes
    # From a swing of 245 mV, 1 mV is left after ln(245) time constants
    assert figures["row_settle_ms"] == pytest.approx(time_constant * math.log(245) * 1e3, rel=0.02)


@pytest.mark.parametrize("offset_mv, passes", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_column_selection_offset_near_the_limit(tmp_path, offset_mv, passes):
    # A gain of 100 and B's offset put col_out offset_mv from col_n after A to B.
    # col_out falls as pix rises, so an input offset of +x reads +100 x.
    figures, log, report = run_column(pair() + column_load(20e-6), pair(offset_mv * 1e-5), tmp_path)
    assert figures["select_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert within(column_limits(), "select_mv", figures["select_mv"]) == passes


@pytest.mark.parametrize("a_mv, b_mv", [(1.5, -0.5), (-0.5, 1.5), (-1.5, 0.5), (0.5, -1.5)])
def test_column_selection_offset_takes_the_greater_with_its_sign(tmp_path, a_mv, b_mv):
    figures, log, report = run_column(pair(a_mv * 1e-5) + column_load(20e-6), pair(b_mv * 1e-5),
                                      tmp_path)
    expected = a_mv if abs(a_mv) > abs(b_mv) else b_mv
    assert figures["select_mv"] == pytest.approx(expected, abs=1e-3)
    assert f"A to B {b_mv:.4f} mV, B to A {a_mv:.4f} mV" in report


@pytest.mark.parametrize("core", [
    # col_out stops at 1.40 V, short of the top of the window
    pair(swing=0.2) + column_load(20e-6),
    # col_out on either rail
    "Vrail col_out vss 1.8\nVn col_n vss 1.2\nRtail tail vss 1meg\n",
    "Vrail col_out vss 0\nVn col_n vss 1.2\nRtail tail vss 1meg\n",
], ids=["no crossing", "upper rail", "lower rail"])
def test_column_fails_without_a_trim(tmp_path, core):
    figures, log, report = run_column(core, pair(), tmp_path)
    assert "no trim: col_out is at best" in log
    assert not (tmp_path / "column_top.txt").exists()
    assert not {"select_mv", "memory_pct", "row_settle_ms"} & set(figures)
    assert "error:" in report and "trim search fails" in report


def test_column_leaves_no_settling_time_past_the_held_row(tmp_path):
    # 1.2 % left at the row time, and 0.33 % at the end of the held row, which is
    # still more than 1 mV of a 245 mV swing
    time_constant = (ROW_TIME - TAKE_OVER) / math.log(100 / 1.2)
    figures, log, report = run_column(pair() + column_load(time_constant), pair(), tmp_path)
    assert figures["memory_pct"] == pytest.approx(1.2, rel=3e-3)
    assert "row_settle_ms" not in figures
    assert "no row_settle_ms: col_out is not within 1 mV" in report
