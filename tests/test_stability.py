import numpy as np
import pytest

from measure import post, rawfile, signals, stability
from rawwriter import write_raw

FREQUENCY = np.logspace(4, 10, 601)


def poles(gain, *corners, integrator=None):
    s = 2j * np.pi * FREQUENCY
    loop = gain * np.ones_like(s)
    if integrator:
        loop = 2 * np.pi * integrator / s
    for corner in corners:
        loop = loop / (1 + s / (2 * np.pi * corner))
    return loop


def analytic_margin(gain, first, second):
    # |T| = 1 solved on a fine grid, phase from the two poles.
    fine = np.logspace(4, 10, 600001)
    magnitude = gain / np.sqrt((1 + (fine / first) ** 2) * (1 + (fine / second) ** 2))
    crossover = fine[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second)), crossover


# MARGINS
def test_two_pole_loop():
    expected, crossover = analytic_margin(1000, 10e3, 50e6)
    found = stability.margins(FREQUENCY, poles(1000, 10e3, 50e6))
    assert found["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert found["gm_db"] is None
    slower, _ = analytic_margin(1000, 10e3, 25e6)
    assert abs(slower - expected) > 5


def test_integrator_loop():
    # 40 MHz unity gain and a pole at 100 MHz: 90 deg less the pole's lag.
    found = stability.margins(FREQUENCY, poles(1, 100e6, integrator=40e6))
    crossover = 40e6 / np.sqrt(1 + (found["crossover_hz"] / 100e6) ** 2)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert found["pm_deg"] == pytest.approx(90 - np.degrees(np.arctan(crossover / 100e6)), abs=0.2)


def test_gain_margin_of_three_poles():
    # Three equal poles reach -180 deg at sqrt(3) times the pole, where |T| is an eighth of the gain.
    found = stability.margins(FREQUENCY, poles(4, 1e6, 1e6, 1e6))
    assert found["phase_crossover_hz"] == pytest.approx(np.sqrt(3) * 1e6, rel=0.01)
    assert found["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_worst_of_two_crossings():
    # A resonance lifts |T| through one a second time, with less phase there.
    s = 2j * np.pi * FREQUENCY
    natural, damping = 2 * np.pi * 300e6, 0.02
    loop = poles(1000, 10e3, 50e6) * (1 + 30 * natural ** 2 / (s ** 2 + 2 * damping * natural * s + natural ** 2))
    single = stability.margins(FREQUENCY, poles(1000, 10e3, 50e6))
    found = stability.margins(FREQUENCY, loop)
    assert found["crossover_hz"] > 200e6
    assert found["pm_deg"] < single["pm_deg"] - 10


def test_bad_loops_fail():
    with pytest.raises(signals.MeasureError, match="not negative feedback"):
        stability.margins(FREQUENCY, -poles(1000, 10e3, 50e6))
    with pytest.raises(signals.MeasureError, match="below one"):
        stability.margins(FREQUENCY, poles(0.5, 10e3))
    with pytest.raises(signals.MeasureError, match="never falls"):
        stability.margins(FREQUENCY, poles(1e9, 1e3))
    with pytest.raises(signals.MeasureError, match="not finite"):
        loop = poles(1000, 10e3, 50e6)
        loop[100] = np.nan
        stability.margins(FREQUENCY, loop)
    with pytest.raises(signals.MeasureError):
        stability.margins(FREQUENCY[::-1], poles(1000, 10e3, 50e6))


# DOUBLE INJECTION
def test_double_injection_matches_replica_load(ngspice):
    _, folder = ngspice("loop_gain.sp")
    voltage = rawfile.single(folder / "loop_voltage.raw")
    current = rawfile.single(folder / "loop_current.raw")
    loop = stability.double_injection(voltage["v(out)"], voltage["v(fb)"], current["i(vinject)"])
    truth = -voltage["v(out2)"]
    assert np.max(np.abs(loop / truth - 1)) < 1e-6
    # The voltage injection alone misses the loading at high frequency.
    assert np.max(np.abs(-voltage["v(out)"] / voltage["v(fb)"] / truth - 1)) > 0.5
    frequency = np.real(voltage["frequency"])
    assert stability.margins(frequency, loop)["pm_deg"] == pytest.approx(
        stability.margins(frequency, truth)["pm_deg"], abs=0.01)


# WHOLE BENCH
def write_loop(folder, name, loop):
    driven, loaded, source = stability.LOOPS[name]
    write_raw(folder / f"stability_{name}_v.raw",
              {"frequency": FREQUENCY, driven: -loop, loaded: np.ones_like(loop)}, complex_values=True)
    # Almost no current into the load, so the voltage run carries the loop.
    write_raw(folder / f"stability_{name}_i.raw",
              {"frequency": FREQUENCY, source: np.full_like(loop, -1e-9)}, complex_values=True)


def write_state(folder, name, clear_current=1e-12, unlatched=3.3, reset=None):
    if reset is None:
        reset = 3.3 if name == "track" else 0.0
    write_raw(folder / f"stability_{name}_op.raw",
              {"time": [0.0, 1.0], "i(vclear)": [clear_current] * 2,
               "v(xdut.xstretcher.unlatched)": [unlatched] * 2, "v(tpulse)": [0.0] * 2,
               "v(reset)": [reset] * 2})


def stability_run(folder, track_second, armed_second):
    write_loop(folder, "high", poles(300, 20e3, 80e6))
    write_loop(folder, "low", poles(300, 20e3, 100e6))
    write_loop(folder, "track", poles(1000, 10e3, track_second))
    write_loop(folder, "armed", poles(1000, 10e3, armed_second))
    write_state(folder, "track")
    write_state(folder, "armed")
    (folder / "run.sp").write_text(".param vdd=3.3\n")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["stability"]) == 0
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines())}


def test_stretcher_takes_the_worse_state_in_both_orders(tmp_path, monkeypatch, capsys):
    worse, _ = analytic_margin(1000, 10e3, 30e6)
    better, _ = analytic_margin(1000, 10e3, 90e6)
    for track, armed in ((30e6, 90e6), (90e6, 30e6)):
        stability_run(tmp_path, track, armed)
        values = figures(tmp_path, monkeypatch, capsys)
        assert values["pm_stretch_deg"] == pytest.approx(worse, abs=0.3)
        assert max(values["pm_track_deg"], values["pm_armed_deg"]) == pytest.approx(better, abs=0.3)
    assert values["pm_high_deg"] < values["pm_low_deg"]


def test_latch_held_by_the_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability_run(tmp_path, 30e6, 90e6)
    write_state(tmp_path, "armed", clear_current=2e-6)
    assert post.main(["stability"]) == 1
    assert "held clear" in capsys.readouterr().err
    write_state(tmp_path, "armed", unlatched=0.2)
    assert post.main(["stability"]) == 1
    assert "unlatched" in capsys.readouterr().err
    write_state(tmp_path, "armed", reset=3.3)
    assert post.main(["stability"]) == 1
    assert "reset" in capsys.readouterr().err
    write_state(tmp_path, "armed")
    write_state(tmp_path, "track", reset=0.0)
    assert post.main(["stability"]) == 1
    assert "loop track runs with reset" in capsys.readouterr().err


def test_missing_or_cut_runs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability_run(tmp_path, 30e6, 90e6)
    (tmp_path / "stability_low_i.raw").unlink()
    assert post.main(["stability"]) == 1
    assert "stability_low_i.raw" in capsys.readouterr().err
    stability_run(tmp_path, 30e6, 90e6)
    data = (tmp_path / "stability_armed_v.raw").read_bytes()
    (tmp_path / "stability_armed_v.raw").write_bytes(data[:-64])
    assert post.main(["stability"]) == 1
    assert "truncated" in capsys.readouterr().err
