import math
import os
import re
from pathlib import Path

import pytest

from tairo.primitives import mirror

from tairo.flow import ngspice, sizes
from tairo.flow.build import mirror_cells
from tairo.layout.drawing import LayoutError
from tairo.primitives.mirror import cascoded_mirror, pattern, sequence

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "primitives" / "mirror.toml"


def small(**change):
    parameters = dict(kind="n", mirror_w=2.0, mirror_l=4.0, cascode_w=2.0, cascode_l=1.0,
                      ratio=(4, 2), dummies=1, name="mirror_case")
    parameters.update(change)
    return cascoded_mirror(**parameters)


def devices(primitive):
    return [line for line in primitive.spice.splitlines() if line.startswith("X")]


# PATTERN
@pytest.mark.parametrize("ratio", [(1, 2), (2, 1), (2, 4), (4, 2), (4, 8), (2, 2), (3, 2), (6, 4),
                                   (1, 16), (16, 16)])
def test_both_sides_share_one_centroid(ratio):
    order = pattern(ratio)
    assert order.count("A") == ratio[0] and order.count("B") == ratio[1]
    centres = [sum(i for i, letter in enumerate(order) if letter == side) / count
               for side, count in zip("AB", ratio)]
    assert centres[0] == centres[1]


def test_patterns_interleave():
    assert pattern((2, 4)) == "BABBAB"
    assert pattern((4, 2)) == "ABAABA"
    assert pattern((1, 2)) == "BAB"
    assert pattern((2, 2)) == "ABBA"


@pytest.mark.parametrize("ratio, instead", [((1, 1), "(2, 2)"), ((1, 3), "(2, 6)"), ((3, 5), "(6, 10)")])
def test_two_odd_counts_fail_and_name_a_ratio_that_draws(ratio, instead):
    with pytest.raises(LayoutError, match=re.escape(f"both counts odd")) as error:
        pattern(ratio)
    assert instead in str(error.value)


@pytest.mark.parametrize("ratio", [(0, 2), (2, 0), (17, 2), (2, 17)])
def test_counts_outside_one_to_sixteen_fail(ratio):
    with pytest.raises(LayoutError, match="1 to 16"):
        pattern(ratio)
    pattern(tuple(min(max(count, 1), 16) for count in ratio))


@pytest.mark.parametrize("ratio", [(1.5, 3), (2, 4.0), (True, 2), ("2", 4), (2,), (1, 2, 4), 2, None])
def test_ratio_that_is_not_a_pair_of_whole_numbers_fails(ratio):
    with pytest.raises(LayoutError):
        pattern(ratio)


def test_dummies_at_both_ends():
    assert sequence((1, 2), 2) == "DDBABDD"
    assert sequence((1, 2), 0) == "BAB"
    with pytest.raises(LayoutError, match="below zero"):
        sequence((1, 2), -1)
    with pytest.raises(LayoutError, match="whole"):
        sequence((1, 2), 1.0)


# DRAWING AND NETLIST
@pytest.mark.parametrize("ratio, dummies", [((4, 2), 1), ((1, 2), 0), ((2, 4), 2), ((3, 2), 1)])
def test_device_counts_follow_the_parameters(ratio, dummies):
    primitive = small(ratio=ratio, dummies=dummies)
    count = 2 * (sum(ratio) + 2 * dummies)
    assert primitive.drawing.devices == count
    lines = devices(primitive)
    assert len(lines) == count
    inputs, outputs = ratio
    assert sum(" mid_in in rail rail " in line for line in lines) == inputs
    assert sum(" mid_out in rail rail " in line for line in lines) == outputs
    assert sum(line.split()[1:5] == ["in", "bias", "mid_in", "rail"] for line in lines) == inputs
    assert sum(line.split()[1:5] == ["out", "bias", "mid_out", "rail"] for line in lines) == outputs
    assert sum(" rail rail rail rail " in line for line in lines) == 4 * dummies
    assert primitive.drawing.ports == ["in", "out", "bias", "rail"]


def test_spice_header_and_sizes():
    primitive = small(kind="p", mirror_w=20.0, mirror_l=2.0, cascode_w=10.0, cascode_l=1.0)
    assert primitive.spice.startswith(".subckt mirror_case in out bias rail\n")
    lines = devices(primitive)
    assert all("sky130_fd_pr__pfet_01v8" in line for line in lines)
    assert sum("w=20 l=2 nf=1" in line for line in lines) == 8
    assert sum("w=10 l=1 nf=1" in line for line in lines) == 8


def test_narrowest_cell_has_room_for_its_trunks():
    small(mirror_w=0.42, mirror_l=0.5, cascode_w=0.42, cascode_l=0.5, ratio=(1, 2), dummies=0)


@pytest.mark.parametrize("change, message", [
    (dict(mirror_l=0.14), "mirror L = 0.14 um is below the kit's minimum"),
    (dict(cascode_l=0.14), "cascode L = 0.14 um is below the kit's minimum"),
    (dict(mirror_w=0.41), "mirror W = 0.41 um is below the kit's minimum"),
    (dict(cascode_w=0.41), "cascode W = 0.41 um is below the kit's minimum"),
    (dict(cascode_l=0.45), "0.5 um or longer"),
    (dict(kind="x"), "neither 'n' nor 'p'"),
    (dict(ratio=(1, 1)), "both counts odd"),
    (dict(ratio=(0, 2)), "1 to 16"),
    (dict(dummies=-1), "below zero"),
])
def test_parameters_past_each_limit_fail(change, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        small(**change)


def test_signed_off_cells_build():
    cells = mirror_cells(sizes.load())
    assert set(cells) == {"mirror_small", "mirror_large"}
    for name, (parameters, levels) in cells.items():
        primitive = cascoded_mirror(name=name, **parameters)
        assert f"{name}.gds" in primitive.tcl(f"{name}.gds")
        assert levels["input_ua"] > 0


# HAND FIGURES
def test_threshold_sigma_follows_the_kit(tmp_path):
    # nfet 2/4: 3.356 mV um over sqrt(8) um, times the kit's geometry factor of 1.103
    assert mirror.sigma_vt("n", 2.0, 4.0) == pytest.approx(1.3086e-3, rel=1e-3)
    # pfet 20/2: 5.856 mV um over sqrt(40) um, no factor
    assert mirror.sigma_vt("p", 20.0, 2.0) == pytest.approx(5.856e-3 / math.sqrt(40), rel=1e-9)


def test_missing_or_garbled_kit_constant_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        mirror.matching_constant("n", tmp_path / "absent.spice")
    path = tmp_path / "globals.spice"
    path.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")
    with pytest.raises(ValueError, match="no sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        mirror.matching_constant("n", path)
    path.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = -1e-3\n")
    with pytest.raises(ValueError, match="not positive"):
        mirror.matching_constant("n", path)


def test_ratio_sigma_combines_both_sides():
    one = mirror.ratio_sigma_pct("n", 2.0, 4.0, (1, 1), 20.0)
    assert mirror.ratio_sigma_pct("n", 2.0, 4.0, (4, 4), 20.0) == pytest.approx(one / 2)
    assert mirror.ratio_sigma_pct("n", 2.0, 4.0, (4, 2), 20.0) == pytest.approx(one * math.sqrt(3 / 8))
    assert mirror.ratio_sigma_pct("n", 2.0, 4.0, (2, 4), 20.0) == pytest.approx(one * math.sqrt(3 / 8))
    with pytest.raises(ValueError, match="positive"):
        mirror.ratio_sigma_pct("n", 2.0, 4.0, (1, 1), 0.0)


def test_output_resistance_of_parallel_fingers():
    # gm ro of 100 on an ro of 10 MOhm, two fingers
    assert mirror.output_resistance(9e-6, 1e-6, 1e-7, 1e-7, 2) == pytest.approx(0.5e9)
    assert mirror.output_resistance(9e-6, 1e-6, 1e-7, 1e-7, 1) == pytest.approx(1e9)
    with pytest.raises(ValueError, match="positive"):
        mirror.output_resistance(9e-6, 1e-6, 0.0, 1e-7, 1)
    with pytest.raises(ValueError, match="negative"):
        mirror.output_resistance(9e-6, -1e-6, 1e-7, 1e-7, 1)


# The 40-sample sigma carries a standard error of about 11 %, so three of those
SIGMA_TOLERANCE = 0.35
ROUT_TOLERANCE = 0.10


def test_hand_figures_meet_the_signed_off_run():
    cells = mirror_cells(sizes.load())
    tolerance = {"ratio_sigma_pct": SIGMA_TOLERANCE, "rout_mohm": ROUT_TOLERANCE}
    for name, figures in mirror.compare(CASE, cells).items():
        for key, (measured, hand) in figures.items():
            assert hand == pytest.approx(measured, rel=tolerance[key]), (name, key)
            # A factor of 2 either way would fail
            assert 2 * hand != pytest.approx(measured, rel=tolerance[key])
            assert hand / 2 != pytest.approx(measured, rel=tolerance[key])


def test_missing_or_garbled_case_fails(tmp_path):
    cells = mirror_cells(sizes.load())
    with pytest.raises(ValueError, match="cannot read"):
        mirror.compare(tmp_path / "absent.toml", cells)
    path = tmp_path / "case.toml"
    path.write_text("command = 'x'\ncorner = \n")
    with pytest.raises(ValueError, match="not valid TOML"):
        mirror.compare(path, cells)
    text = CASE.read_text()
    path.write_text(text.replace("gds_m_ns", "gds_mirror_ns", 1))
    with pytest.raises(ValueError, match="gds_m_ns = None"):
        mirror.compare(path, cells)
    path.write_text(re.sub(r"^corner = .*$", "", text, flags=re.M))
    with pytest.raises(ValueError, match="no corner"):
        mirror.compare(path, cells)


# BENCH
STAND_INS = {
    # Input into a resistor, output a current-controlled copy plus a resistor
    "n": ".subckt {name} in out bias rail\nRin in sense 300k\nVsense sense rail 0\n"
         "Fout out rail Vsense {gain}\nRout out rail {rout}\n.ends\n",
    "p": ".subckt {name} in out bias rail\nRin rail sense 300k\nVsense sense in 0\n"
         "Fout rail out Vsense {gain}\nRout out rail {rout}\n.ends\n",
}


def run_bench(tmp_path, cells, gains, routs):
    include = tmp_path / "mirror_bench.spice"
    include.write_text(mirror.bench_include(cells))
    deck = (ROOT / "benches" / "mirror.sp").read_text()
    deck = deck.replace("$ROOT/build/netlist/mirror_bench.spice", str(include))
    title, rest = deck.split("\n", 1)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    stand_ins = "".join(STAND_INS[parameters["kind"]].format(name=name, gain=gains[name], rout=routs[name])
                        for name, (parameters, _) in cells.items())
    deck = f"{title}\n.lib {library} tt\n.param vdd=1.8\n{stand_ins}{rest}"
    log = ngspice.run(tmp_path, deck, name="mirror")
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}


def test_bench_reads_ratio_error_and_output_resistance(tmp_path):
    cells = mirror_cells(sizes.load())
    gains = {"mirror_small": 0.5 * 1.01, "mirror_large": 2 * 0.98}
    routs = {"mirror_small": 100e6, "mirror_large": 20e6}
    figures = run_bench(tmp_path, cells, gains, routs)
    for name, side in (("mirror_small", "small"), ("mirror_large", "large")):
        parameters, levels = cells[name]
        inputs, outputs = parameters["ratio"]
        current = levels["input_ua"] * 1e-6
        # The resistor sees the output level from its rail
        across = levels["out"] if parameters["kind"] == "n" else 1.8 - levels["out"]
        out = gains[name] * current + across / routs[name]
        expected = 100 * (out / current * inputs / outputs - 1)
        assert figures[f"ratio_error_{side}_pct"] == pytest.approx(expected, abs=1e-4)
        assert figures[f"rout_{side}_mohm"] == pytest.approx(routs[name] / 1e6, rel=1e-4)
    assert figures["ratio_error_small_pct"] > 0 > figures["ratio_error_large_pct"]


def test_bench_without_the_cells_fails(tmp_path):
    cells = mirror_cells(sizes.load())
    with pytest.raises(ngspice.NgspiceError):
        run_bench(tmp_path, {name: cells[name] for name in ["mirror_small"]},
                  {"mirror_small": 0.5}, {"mirror_small": 1e8})
