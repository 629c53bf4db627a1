import pytest

from tairo.flow import tomlfile


class CaseError(ValueError):
    pass


def test_reads_a_table(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text('command = "make mc"\n[tt_m40]\nsigma = 0.05\n')
    assert tomlfile.read(path) == {"command": "make mc", "tt_m40": {"sigma": 0.05}}


def test_missing_file_fails_with_its_name(tmp_path):
    with pytest.raises(CaseError, match="absent.toml: cannot read"):
        tomlfile.read(tmp_path / "absent.toml", CaseError)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("sigma = = 0.05\n")
    with pytest.raises(ValueError, match="garbled.toml: not valid TOML"):
        tomlfile.read(path)
