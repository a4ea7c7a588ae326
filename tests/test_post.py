import pytest

from measure import post, signals


def test_spice_numbers():
    assert post.spice_number("23.5u") == pytest.approx(23.5e-6)
    assert post.spice_number("1meg") == pytest.approx(1e6)
    assert post.spice_number("1m") == pytest.approx(1e-3)
    assert post.spice_number("300ns") == pytest.approx(300e-9)
    with pytest.raises(signals.MeasureError):
        post.spice_number("{tfirst}")


def test_deck_parameters_read_and_missing(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* deck\n.param tphoton1=300n tphoton2=1300n\n.param vdd=3.3\n.param tstop={2*tphoton2}\n")
    values = post.deck_parameters(tmp_path)
    assert values["tphoton1"] == pytest.approx(300e-9)
    assert values["vdd"] == pytest.approx(3.3)
    assert "tstop" not in values
    with pytest.raises(signals.MeasureError, match="tslot"):
        post.need(values, "tphoton1", "tslot")
    with pytest.raises(signals.MeasureError, match="missing"):
        post.deck_parameters(tmp_path / "absent")


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["channel"]) == 2
    assert post.main(["nonsense"]) == 2


def test_post_with_missing_raw_file_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.sp").write_text(".param fref=100k\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tia_ac"]) == 1
    assert "tia_ac_high.raw" in capsys.readouterr().err
