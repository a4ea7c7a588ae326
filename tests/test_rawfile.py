import numpy as np
import pytest

from measure import rawfile


def test_reads_transient_and_ac(ngspice):
    _, folder = ngspice("rc_step.sp")
    transient = rawfile.single(folder / "rc_tran.raw")
    time = transient["time"]
    out = transient["v(out)"]
    assert np.real(out[np.searchsorted(time, 10.9e-9)]) == pytest.approx(1 - np.exp(-9.9), abs=0.01)
    ac = rawfile.single(folder / "rc_ac.raw")
    frequency = np.real(ac["frequency"])
    corner = 1 / (2 * np.pi * 1e-9)
    index = np.argmin(np.abs(frequency - 1e6))
    assert abs(ac["v(out)"][index]) == pytest.approx(1000 / abs(1 + 1j * 1e6 / corner), rel=1e-3)


def test_truncated_file_fails(ngspice):
    _, folder = ngspice("rc_step.sp")
    data = (folder / "rc_tran.raw").read_bytes()
    cut = folder / "cut.raw"
    cut.write_bytes(data[:len(data) - 100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(cut)


def test_header_only_fails(ngspice):
    _, folder = ngspice("rc_step.sp")
    data = (folder / "rc_tran.raw").read_bytes()
    cut = folder / "header.raw"
    cut.write_bytes(data[:data.index(b"Variables:")])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_missing_and_foreign_files_fail(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="No such file"):
        rawfile.read(tmp_path / "absent.raw")
    other = tmp_path / "other.raw"
    other.write_text("time,v(out)\n0,1\n")
    with pytest.raises(rawfile.RawFileError, match="not an ngspice raw file"):
        rawfile.read(other)


def test_missing_vector_is_named(ngspice):
    _, folder = ngspice("rc_step.sp")
    plot = rawfile.single(folder / "rc_tran.raw")
    with pytest.raises(rawfile.RawFileError, match="v\\(vhold\\)"):
        plot["v(vhold)"]
