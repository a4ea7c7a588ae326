import numpy as np
import pytest

from measure import post, signals
from rawwriter import write_raw
from test_blocks import printed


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


# HELD PEAK LINEARITY
def linearity_run(folder, held, edges):
    """Eight low-range counts as the linearity deck runs them, with known held steps and edges."""
    first, slot, read_after, supply = 150e-9, 450e-9, 300e-9, 3.3
    (folder / "run.sp").write_text(f".param tfirst=150n tslot=450n tread=300n events={len(held)}\n"
                                   f".param vdd={supply}\n")
    time = np.arange(0, first + len(held) * slot, 0.1e-9)
    vhold = np.full_like(time, 2.28)
    vout = np.full_like(time, 1.37)
    tpulse = np.zeros_like(time)
    for index, amplitude in enumerate(held):
        photon = first + index * slot
        vhold[(time >= photon + 10e-9) & (time < photon + read_after + 60e-9)] -= amplitude
        vout[(time >= photon + 2e-9) & (time < photon + 8e-9)] -= 1.2 * amplitude
    for edge in edges:
        tpulse[(time >= edge) & (time < edge + 30e-9)] = supply
    write_raw(folder / "linearity.raw", {"time": time, "v(vout)": vout, "v(vhold)": vhold,
                                         "v(tpulse)": tpulse})


def test_linearity_reads_each_count(monkeypatch, tmp_path, capsys):
    counts = np.arange(1, 9)
    held = 8.4e-3 * counts
    held[0] = 0.09e-3  # a first count that is not held
    photons = 150e-9 + (counts - 1) * 450e-9
    edges = [photon + 3e-9 for photon in photons[1:]] + [photons[3] + 200e-9]
    linearity_run(tmp_path, held, edges)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["linearity"]) == 0
    figures = printed(capsys)
    assert figures["held_1pe_mv"] == pytest.approx(0.09, rel=1e-3)
    assert figures["held_8pe_mv"] == pytest.approx(67.2, rel=1e-3)
    assert [figures[f"pulses_{count}pe"] for count in counts] == [0, 1, 1, 2, 1, 1, 1, 1]
    assert figures["linearity_pct"] == pytest.approx(signals.line_deviation_pct(counts, held), rel=1e-4)
    assert figures["linearity_pct"] > 90
    assert figures["vout_linearity_pct"] == pytest.approx(figures["linearity_pct"], rel=1e-3)
