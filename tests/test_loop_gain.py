import math
from pathlib import Path

import numpy as np
import pytest

from tairo.checks import loop_gain
from tairo.checks.loop_gain import LoopGainError, Margin

CASES = Path(__file__).resolve().parent / "cases"


def two_pole(frequency, dc_gain, first_pole, second_pole):
    return dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def write_probe(path, frequency, vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    lines = [" ".join(names)]
    for index, value in enumerate(frequency):
        fields = [value]
        for vector in vectors.values():
            fields += [vector[index].real, vector[index].imag]
        lines.append(" ".join(f"{field:.9e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


FREQUENCY = np.logspace(0, 8, 401)


# HAND CALCULATION
def test_two_pole_fixture_matches_the_hand_calculation():
    # tests/cases/two_pole.sp: gain 1000, poles at 1 kHz and 1 MHz, read through
    # Tian's probe with the break loaded by Rin. |T| = 1 where
    # (1 + u/f1^2)(1 + u/f2^2) = A^2 with u = f^2, a quadratic in u.
    dc_gain, first, second = 1000.0, 1e3, 1e6
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    assert unity == pytest.approx(786.1e3, rel=1e-3)
    assert phase_margin == pytest.approx(51.90, abs=0.01)

    found = loop_gain.measure(CASES / "two_pole.txt")
    assert found.dc_gain_db == pytest.approx(60.0, abs=0.01)
    assert found.unity_gain_hz == pytest.approx(unity, rel=0.005)
    assert found.phase_margin_deg == pytest.approx(phase_margin, abs=0.1)


def test_fixture_voltage_ratio_alone_reads_twice_the_gain():
    _, vectors = loop_gain.read(CASES / "two_pole.txt")
    voltage_ratio = -vectors["driver"][0] / vectors["load"][0]
    assert abs(voltage_ratio) == pytest.approx(2001, rel=1e-3)


# MARGIN
def test_broken_loop_file_reads_as_tian(tmp_path):
    gain = two_pole(FREQUENCY, 1000, 1e3, 1e6)
    found = loop_gain.measure(write_probe(tmp_path / "probe.txt", FREQUENCY, {"loop_gain": gain}))
    fixture = loop_gain.measure(CASES / "two_pole.txt")
    assert found.phase_margin_deg == pytest.approx(fixture.phase_margin_deg, abs=0.01)
    assert found.unity_gain_hz == pytest.approx(fixture.unity_gain_hz, rel=1e-4)


def test_tian_of_an_unloaded_break_is_the_voltage_ratio():
    gain = two_pole(FREQUENCY, 300, 1e3, 1e6)
    load = np.ones_like(gain)
    # No current flows into the load side, so all of the injected 1 A goes to the driver
    probe_current = np.full_like(gain, -1e-30)
    assert np.allclose(loop_gain.tian(-gain * load, load, probe_current), gain, rtol=1e-9)


def test_unity_just_past_the_sweep_fails():
    # One pole at 1 Hz, so unity falls near the DC gain in hertz and the sweep ends at 100 MHz
    inside = loop_gain.margin(FREQUENCY, two_pole(FREQUENCY, 0.99e8, 1.0, 1e15))
    assert inside.unity_gain_hz == pytest.approx(0.99e8, rel=1e-3)
    with pytest.raises(LoopGainError, match="never falls to unity"):
        loop_gain.margin(FREQUENCY, two_pole(FREQUENCY, 1.01e8, 1.0, 1e15))


def test_gain_below_unity_from_the_start_fails():
    with pytest.raises(LoopGainError, match="below unity"):
        loop_gain.margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e3, 1e6))


def test_positive_feedback_fails():
    with pytest.raises(LoopGainError, match="not negative feedback"):
        loop_gain.margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e3, 1e6))


def test_second_crossing_fails():
    gain = two_pole(FREQUENCY, 1000, 1e3, 1e6)
    resonance = 1 / (1 - (FREQUENCY / 3e6) ** 2 + 1j * 0.001 * FREQUENCY / 3e6)
    with pytest.raises(LoopGainError, match="crosses unity 3 times"):
        loop_gain.margin(FREQUENCY, gain * resonance)


# FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopGainError, match="cannot read"):
        loop_gain.measure(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "probe.txt").write_text("")
    with pytest.raises(LoopGainError, match="empty"):
        loop_gain.measure(tmp_path / "probe.txt")


def test_garbled_number_fails(tmp_path):
    path = write_probe(tmp_path / "probe.txt", FREQUENCY, {"loop_gain": two_pole(FREQUENCY, 1000, 1e3, 1e6)})
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopGainError, match="line 11 is not a number"):
        loop_gain.measure(path)


def test_truncated_line_fails(tmp_path):
    path = write_probe(tmp_path / "probe.txt", FREQUENCY, {"loop_gain": two_pole(FREQUENCY, 1000, 1e3, 1e6)})
    path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(LoopGainError, match="fields"):
        loop_gain.measure(path)


def test_file_without_names_fails(tmp_path):
    path = write_probe(tmp_path / "probe.txt", FREQUENCY, {"loop_gain": two_pole(FREQUENCY, 1000, 1e3, 1e6)})
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(LoopGainError, match="header"):
        loop_gain.measure(path)


def test_unknown_vectors_fail(tmp_path):
    path = write_probe(tmp_path / "probe.txt", FREQUENCY, {"driver": np.ones(401), "load": np.ones(401)})
    with pytest.raises(LoopGainError, match="neither"):
        loop_gain.measure(path)


def test_falling_frequency_fails(tmp_path):
    path = write_probe(tmp_path / "probe.txt", FREQUENCY[::-1],
                       {"loop_gain": two_pole(FREQUENCY[::-1], 1000, 1e3, 1e6)})
    with pytest.raises(LoopGainError, match="rising"):
        loop_gain.measure(path)


def test_zero_probe_current_fails(tmp_path):
    zeros = np.zeros(401, dtype=complex)
    path = write_probe(tmp_path / "probe.txt", FREQUENCY,
                       {"driver": -np.ones(401), "load": np.ones(401), "probe_current": zeros})
    with pytest.raises(LoopGainError, match="not finite"):
        loop_gain.measure(path)


# CORNERS
def margins(first, second):
    return {"tt_m40": Margin(50.0, 1.2e5, first), "ss_85": Margin(50.0, 1.1e5, second)}


@pytest.mark.parametrize("first, second, expected", [(62.0, 58.0, "ss_85"), (58.0, 62.0, "tt_m40")])
def test_worst_corner_in_both_orders(first, second, expected):
    corner, found = loop_gain.worst(margins(first, second))
    assert corner == expected
    assert found.phase_margin_deg == 58.0


def test_no_corners_fail():
    with pytest.raises(LoopGainError):
        loop_gain.worst({})
    with pytest.raises(LoopGainError):
        loop_gain.failures({}, 60)


def test_margin_just_below_the_limit_fails():
    assert loop_gain.failures(margins(60.01, 70.0), 60) == []
    found = loop_gain.failures(margins(70.0, 59.99), 60)
    assert len(found) == 1 and found[0].startswith("ss_85")
