import pytest

from tairo.flow import ngspice
from tairo.flow.ngspice import NgspiceError

GOOD = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_good_deck_returns_its_log(tmp_path):
    log = ngspice.run(tmp_path, GOOD, name="divider")
    assert "v(b) = 5.0" in log
    assert (tmp_path / "divider.log").read_text() == log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_error_with_a_zero_exit_fails(tmp_path):
    deck = GOOD.replace("print v(b)", "echo Error: planted in the deck")
    with pytest.raises(NgspiceError, match="planted in the deck"):
        ngspice.run(tmp_path, deck)


def test_missing_output_fails(tmp_path):
    with pytest.raises(NgspiceError, match="wrote no out.txt"):
        ngspice.run(tmp_path, GOOD, outputs=["out.txt"])


def test_stale_output_is_removed_first(tmp_path):
    (tmp_path / "out.txt").write_text("from an earlier run\n")
    with pytest.raises(NgspiceError, match="wrote no out.txt"):
        ngspice.run(tmp_path, GOOD, outputs=["out.txt"])


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(NgspiceError, match="not on PATH"):
        ngspice.run(tmp_path, GOOD)


# PRINTED FIGURES
def test_printed_figures_are_read_with_lower_case_names():
    text = "Doing analysis at TEMP = -40.000000\nRon_m5_ohm = 2.2e+03\nnoise\ngain_db = 41.8\n"
    assert ngspice.printed(text) == {"ron_m5_ohm": 2200.0, "gain_db": 41.8}


@pytest.mark.parametrize("text, reason", [
    ("ron_m5_ohm = nope\n", "not a number"),
    ("ron_m5_ohm = nan\n", "not finite"),
    ("gain_db = 41.8\ngain_db = 42.0\n", "twice"),
])
def test_garbled_printed_figures_fail(text, reason):
    with pytest.raises(NgspiceError, match=reason):
        ngspice.printed(text)
    with pytest.raises(KeyError, match=reason):
        ngspice.printed(text, error=KeyError)
