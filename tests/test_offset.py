import math
import re
from pathlib import Path

import pytest

from tairo.checks import offset
from tairo.checks.offset import OffsetError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "readout_core" / "offset.toml"

# 1 mV each from the pair, the load and the diodes
POINT = {"avt_nfet_mv_um": 4.0, "pair_area_um2": 16.0, "avt_pfet_mv_um": 6.0,
         "abeta_pfet_pct_um": 8.0, "gm_id_m7": 10.0, "load_area_um2": 25.0, "gm_id_m3": 20.0,
         "gm_id_ma": 40.0, "current_ma_over_m3": 0.5, "diode_area_um2": 36.0}


# HAND FIGURE
def test_pair_load_and_diodes_add_as_powers():
    assert offset.sigma_by_hand(POINT) == pytest.approx(math.sqrt(3), rel=1e-12)


def test_pair_alone_follows_its_area():
    # The load's and the diodes' shares made a thousandth of their own
    point = dict(POINT, load_area_um2=25.0e6, diode_area_um2=36.0e6)
    assert offset.sigma_by_hand(point) == pytest.approx(1.0, rel=1e-6)
    assert offset.sigma_by_hand(dict(point, pair_area_um2=64.0)) == pytest.approx(0.5, rel=1e-5)


def test_load_and_diode_shares_fall_with_the_pair_gm_id():
    base = offset.sigma_by_hand(POINT)
    higher = offset.sigma_by_hand(dict(POINT, gm_id_m3=40.0))
    assert higher == pytest.approx(math.sqrt(1 + 0.25 + 0.25), rel=1e-12)
    assert higher < base


def test_diode_share_follows_its_current():
    # Twice Ma's current doubles the diodes' millivolt
    doubled = offset.sigma_by_hand(dict(POINT, current_ma_over_m3=1.0))
    assert doubled == pytest.approx(math.sqrt(1 + 1 + 4), rel=1e-12)


def test_beta_mismatch_may_be_zero():
    # Only the threshold part of the load, 0.06 of 0.1
    assert offset.sigma_by_hand(dict(POINT, abeta_pfet_pct_um=0.0)) \
        == pytest.approx(math.sqrt(1.0 + 0.36 + 1.0), rel=1e-12)


@pytest.mark.parametrize("key", sorted(POINT))
def test_missing_or_garbled_figure_fails(key):
    with pytest.raises(OffsetError, match=key):
        offset.sigma_by_hand({k: v for k, v in POINT.items() if k != key})
    for value in ("1.0", float("nan"), float("inf"), True, None):
        with pytest.raises(OffsetError, match=key):
            offset.sigma_by_hand(dict(POINT, **{key: value}))


@pytest.mark.parametrize("key", sorted(set(POINT) - {"abeta_pfet_pct_um"}))
def test_figure_just_past_zero_fails(key):
    offset.sigma_by_hand(dict(POINT, **{key: 1e-9}))
    for value in (0.0, -1e-9):
        with pytest.raises(OffsetError, match="must be positive"):
            offset.sigma_by_hand(dict(POINT, **{key: value}))


def test_negative_beta_mismatch_fails():
    with pytest.raises(OffsetError, match="negative"):
        offset.sigma_by_hand(dict(POINT, abeta_pfet_pct_um=-1e-9))


# AGAINST THE SIGNED-OFF RUN
# The 40-sample sigma carries a standard error of about 11 %, so three of those
SIGMA_TOLERANCE = 0.35


def test_hand_figure_meets_the_signed_off_run():
    found = offset.compare(CASE)
    assert set(found) == {"tt_m40"}
    for corner, (measured, hand) in found.items():
        assert hand == pytest.approx(measured, rel=SIGMA_TOLERANCE), corner
        # A factor of 2 either way would fail
        assert 2 * hand != pytest.approx(measured, rel=SIGMA_TOLERANCE)
        assert hand / 2 != pytest.approx(measured, rel=SIGMA_TOLERANCE)


def test_missing_or_garbled_case_fails(tmp_path):
    with pytest.raises(OffsetError, match="cannot read"):
        offset.compare(tmp_path / "absent.toml")
    path = tmp_path / "case.toml"
    path.write_text("command = 'x'\ncommit = \n")
    with pytest.raises(OffsetError, match="not valid TOML"):
        offset.compare(path)
    text = CASE.read_text()
    for key in ("command", "commit"):
        path.write_text(re.sub(rf"^{key} = .*$", "", text, flags=re.M))
        with pytest.raises(OffsetError, match=f"no {key}"):
            offset.compare(path)
    path.write_text(text.replace("gm_id_m7", "gm_id_m6", 1))
    with pytest.raises(OffsetError, match="gm_id_m7 = None"):
        offset.compare(path)
    path.write_text(text.replace("offset_sigma_mv", "sigma_mv", 1))
    with pytest.raises(OffsetError, match="offset_sigma_mv = None"):
        offset.compare(path)
    path.write_text("\n".join(line for line in text.splitlines()
                              if line.startswith(("command", "commit"))) + "\n")
    with pytest.raises(OffsetError, match="no corner"):
        offset.compare(path)


# MISMATCH SAMPLES
def write_runs(folder, values, corner="tt_m40"):
    for index, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        text = "Doing analysis at TEMP = -40.000000\n"
        if value is not None:
            text += f"vos_mv = {value}\n"
        (run / "run.log").write_text(text)


def test_samples_are_read_from_each_sample_folder(tmp_path):
    write_runs(tmp_path, [0.1, -0.2, 0.05])
    # A nominal run beside the samples is no sample
    (tmp_path / "tt_m40").mkdir()
    (tmp_path / "tt_m40" / "run.log").write_text("vos_mv = 9.0\n")
    assert offset.read_samples(tmp_path) == {"tt_m40": {1: 0.1, 2: -0.2, 3: 0.05}}


def test_samples_of_two_corners_are_kept_apart(tmp_path):
    write_runs(tmp_path, [0.1, 0.2])
    write_runs(tmp_path, [0.3], corner="tt_85")
    assert offset.read_samples(tmp_path) == {"tt_m40": {1: 0.1, 2: 0.2}, "tt_85": {1: 0.3}}


def test_summary_of_known_samples():
    found = offset.summary({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0}, 4)
    assert found["samples"] == 4
    assert found["mean"] == pytest.approx(2.5)
    assert found["sigma"] == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values, worst, sample", [
    ({1: -0.3, 2: 0.2}, -0.3, 1),
    ({1: 0.2, 2: -0.3}, -0.3, 2),
    ({1: 0.3, 2: -0.2}, 0.3, 1),
    ({1: -0.2, 2: 0.3}, 0.3, 2),
])
def test_worst_is_the_largest_offset_either_way(values, worst, sample):
    found = offset.summary(values, 2)
    assert (found["worst"], found["worst_sample"]) == (worst, sample)


def test_one_sample_fewer_or_more_than_asked_fails():
    values = {index: 0.01 * index for index in range(1, 301)}
    assert offset.summary(values, 300)["samples"] == 300
    with pytest.raises(OffsetError, match="299 samples, not the 300"):
        offset.summary({k: v for k, v in values.items() if k != 17}, 300)
    with pytest.raises(OffsetError, match="301 samples, not the 300"):
        offset.summary({**values, 301: 0.0}, 300)


def test_fewer_than_two_samples_give_no_sigma():
    with pytest.raises(OffsetError, match="no sigma"):
        offset.summary({1: 0.1}, 1)


def test_sample_without_a_crossing_fails(tmp_path):
    write_runs(tmp_path, [0.1, None, 0.05])
    with pytest.raises(OffsetError, match="tt_m40_sample_2/run.log: no vos_mv printed"):
        offset.read_samples(tmp_path)


@pytest.mark.parametrize("line, reason", [("vos_mv = 0.1x", "not a number"),
                                          ("vos_mv = nan", "not finite"),
                                          ("vos_mv = 0.1\nvos_mv = 0.2", "twice")])
def test_garbled_sample_fails(tmp_path, line, reason):
    write_runs(tmp_path, [0.1])
    (tmp_path / "tt_m40_sample_1" / "run.log").write_text(line + "\n")
    with pytest.raises(OffsetError, match=reason):
        offset.read_samples(tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(OffsetError, match="no such folder"):
        offset.read_samples(tmp_path / "absent")
    with pytest.raises(OffsetError, match="no mismatch sample runs"):
        offset.read_samples(tmp_path)
    (tmp_path / "tt_m40_sample_1").mkdir()
    with pytest.raises(OffsetError, match="cannot read"):
        offset.read_samples(tmp_path)


def test_report_names_its_command_and_commit(tmp_path, capsys):
    write_runs(tmp_path / "runs", [0.1, -0.3, 0.05])
    report = tmp_path / "report.txt"
    assert offset.main([str(tmp_path / "runs"), "--samples", "3", "--command", "make mc",
                        "--report", str(report)]) == 0
    text = report.read_text()
    assert text == capsys.readouterr().out
    assert "written by python3 -m tairo.checks.offset" in text
    assert "Command: make mc\n" in text and re.search(r"^Commit: [0-9a-f]{40}", text, re.M)
    assert "sigma  0.2179 mV" in text and "worst  -0.3000 mV (sample 2)" in text


def test_short_run_writes_no_report(tmp_path, capsys):
    write_runs(tmp_path / "runs", [0.1, -0.3])
    report = tmp_path / "report.txt"
    assert offset.main([str(tmp_path / "runs"), "--samples", "3", "--command", "make mc",
                        "--report", str(report)]) == 1
    assert "2 samples, not the 3" in capsys.readouterr().err
    assert not report.exists()


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(OffsetError, match="cannot read the commit"):
        offset.commit_of(tmp_path)
