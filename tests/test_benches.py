import math
import re
import subprocess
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
    # more than two ops, and the servo is not needed
    figures, log = run_bench("offset", f"Ecol col_out 0 value={{1.2 - {gain}*tanh(v(pix)-v(ref)-0.3m)}}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert figures["vos_mv"] == pytest.approx(0.3, abs=1e-4)
    ops = int(re.search(r"^secant: col_out within 10 uV of col_n after (\d+) ops", log, re.M).group(1))
    assert 2 < ops <= 5
    assert "servo:" not in log


@pytest.mark.parametrize("offset, path", [(0.99e-3, "secant:"), (1.01e-3, "servo: the secant stopped after 1 ops")])
def test_offset_hands_col_out_far_from_col_n_to_the_servo(tmp_path, offset, path):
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
    assert "servo: the secant stopped after 1 ops" in log


def test_offset_hands_a_stalled_secant_to_the_servo(tmp_path):
    # col_out sits on a rail 80 mV above col_n, near enough for the secant,
    # which then finds no slope. The crossing is at 20 mV.
    figures, log = run_bench("offset", "Ecol col_out 0 value={1.2 - 0.08*tanh(400*(v(pix)-v(ref)-20m))}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert figures["vos_mv"] == pytest.approx(20.0, abs=1e-3)
    assert "servo: the secant stopped after 2 ops" in log
    # The servo's tolerance grows with the offset and left col_out 0.19 mV
    # off col_n here, so the secant starts again from the servo's input
    assert "secant from the servo's input: col_out within 10 uV" in log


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
    # it, so the secant never lands within 10 uV and the servo decides
    figures, log = run_bench("offset", f"Ecol col_out 0 value={{1.2 + {closest} + 0.05*(1 - tanh(100*(v(pix)-v(ref))))}}\n"
                             + HELD_COL_N, tmp_path, with_log=True)
    assert ("vos_mv" in figures) == found
    assert "servo: the secant stopped after 5 ops" in log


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


@pytest.mark.parametrize("name", ["supply", "level", "op", "dcgain", "offset", "noise"])
def test_no_core_bench_adds_a_column_capacitor(name):
    # Ccol is drawn in the core, so a second one on col_out would count twice
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0][0] in "Cc":
            assert "col_out" not in words[1:3], line
