import numpy as np
import pytest

from measure import post, settling, signals
from rawwriter import write_raw

TAU = 0.1e-6


def settling_wave(time, start, step, tau=TAU, final=1.35):
    return final + step * np.exp(-np.clip(time - start, 0, None) / tau)


# ONE SIGNAL
@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_exponential_of_either_sign(step):
    time = np.linspace(0, 8e-6, 80001)
    wave = settling_wave(time, 1e-6, step)
    expected = TAU * np.log(20e-3 / 2e-3)
    assert settling.settling_time(time, wave, 1e-6, 8e-6) == pytest.approx(expected, rel=0.01)
    slower = settling_wave(time, 1e-6, step, 2 * TAU)
    assert settling.settling_time(time, slower, 1e-6, 8e-6) == pytest.approx(2 * expected, rel=0.01)


def test_settled_signal_takes_no_time():
    time = np.linspace(0, 8e-6, 8001)
    assert settling.settling_time(time, np.full_like(time, 1.35), 1e-6, 8e-6) == 0


def test_drift_at_the_end_is_not_settled():
    time = np.linspace(0, 8e-6, 8001)
    drifting = 1.35 + 0.2e-3 / 1e-6 * time
    assert settling.settling_time(time, drifting, 1e-6, 8e-6) == pytest.approx(7e-6)
    # 0.05 mV/us stays inside 2 mV over the last 5 us and is below the drift bound.
    slow = 1.35 + 0.05e-3 / 1e-6 * time
    final, drift = settling.final_and_drift(time, slow, 8e-6)
    assert drift == pytest.approx(50.0, rel=1e-3)
    assert final == pytest.approx(1.35 + 0.05e-3 * 7.75, rel=1e-6)
    assert settling.settling_time(time, slow, 1e-6, 8e-6) < 7e-6


def test_late_excursion_counts():
    time = np.linspace(0, 8e-6, 80001)
    wave = settling_wave(time, 1e-6, 20e-3)
    wave[(time > 4e-6) & (time < 4.1e-6)] += 5e-3
    assert settling.settling_time(time, wave, 1e-6, 8e-6) == pytest.approx(3.1e-6, abs=2e-9)


def test_tpulse_low_time_and_stuck_high():
    time = np.linspace(0, 8e-6, 80001)
    pulse = np.where((time > 1.3e-6) & (time < 1.31e-6), 3.3, 0.0)
    assert settling.low_time(time, pulse, 1e-6, 8e-6, 0.33) == pytest.approx(0.31e-6, abs=2e-10)
    stuck = np.where(time > 1.3e-6, 3.3, 0.0)
    assert settling.low_time(time, stuck, 1e-6, 8e-6, 0.33) == pytest.approx(7e-6)


def test_bad_windows_fail():
    time = np.linspace(0, 8e-6, 8001)
    flat = np.full_like(time, 1.35)
    with pytest.raises(signals.MeasureError, match="leaves the run"):
        settling.settling_time(time, flat, 1e-6, 9e-6)
    with pytest.raises(signals.MeasureError, match="empty"):
        settling.settling_time(time, flat, 5e-6, 5e-6)
    with pytest.raises(signals.MeasureError):
        settling.settling_time(time, flat[:-1], 1e-6, 8e-6)
    waves = {"time": time, "v(vout)": flat, "v(xdut.vref)": flat, "v(vhold)": flat, "v(tpulse)": 0 * flat}
    with pytest.raises(signals.MeasureError, match="shorter"):
        settling.window_settling(waves, 2e-6, 8e-6, 3.3)


# WHOLE BENCH
PARAMETERS = ".param vdd=3.3\n.param tramp=1u trelease=2u trange=8.5u trearm=8.7u twidth=50n tphoton=16u twindow=30n\n"


def startup_run(folder, vout_tau=TAU, vref_tau=TAU, photon_depth=12e-3, held=11e-3, extra_edges=()):
    time = np.concatenate([np.linspace(0, 16e-6, 16001), np.linspace(16.0001e-6, 16.4e-6, 4000)])
    vout = settling_wave(time, 1e-6, 20e-3, vout_tau) + settling_wave(time, 8.5e-6, 10e-3, vout_tau) - 1.35
    vout -= np.where((time >= 16.001e-6) & (time < 16.005e-6), photon_depth, 0.0)
    vref = settling_wave(time, 1e-6, -20e-3, vref_tau) + settling_wave(time, 8.5e-6, 5e-3, vref_tau) - 1.35
    vhold = 2.28 + 0 * time - np.where(time > 16.002e-6, held, 0.0)
    tpulse = np.zeros_like(time)
    for edge in (16.0015e-6, 8.5005e-6, *extra_edges):
        tpulse[(time >= edge) & (time < edge + 3e-9)] = 3.3
    write_raw(folder / "startup.raw", {"time": time, "v(vout)": vout, "v(vhold)": vhold,
                                       "v(tpulse)": tpulse, "v(xdut.vref)": vref})
    (folder / "run.sp").write_text(PARAMETERS)


def figures(folder, capsys):
    settling.startup(folder, post.deck_parameters(folder))
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines())}


def test_startup_picks_worst_signal_in_both_orders(tmp_path, capsys):
    expected = 2 * TAU * np.log(20e-3 / 2e-3)
    for vout_tau, vref_tau in ((2 * TAU, TAU), (TAU, 2 * TAU)):
        startup_run(tmp_path, vout_tau, vref_tau)
        values = figures(tmp_path, capsys)
        assert values["settle_ramp_us"] == pytest.approx(expected * 1e6, rel=0.01)
        assert values["settle_us"] == pytest.approx(expected * 1e6, rel=0.01)
        assert values["settle_range_us"] < values["settle_ramp_us"]
        assert values["pulses"] == 1
        assert values["range_glitches"] == 1
        assert values["hold"] == pytest.approx(11 / 12, rel=1e-3)


def test_startup_counts_a_dark_edge(tmp_path, capsys):
    startup_run(tmp_path, extra_edges=(12e-6,))
    values = figures(tmp_path, capsys)
    assert values["pulses"] == 2
    assert values["range_tpulse_us"] == pytest.approx(3.503, abs=0.002)


def test_startup_without_its_inputs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(PARAMETERS)
    assert post.main(["startup"]) == 1
    assert "startup.raw" in capsys.readouterr().err

    startup_run(tmp_path)
    data = (tmp_path / "startup.raw").read_bytes()
    (tmp_path / "startup.raw").write_bytes(data[:len(data) // 2])
    assert post.main(["startup"]) == 1
    assert "truncated" in capsys.readouterr().err

    startup_run(tmp_path)
    (tmp_path / "run.sp").write_text(PARAMETERS.replace(" tphoton=16u", ""))
    assert post.main(["startup"]) == 1
    assert "tphoton" in capsys.readouterr().err


# RANGE CHANGE
RANGE_PARAMETERS = ".param vdd=3.3\n.param trelease=100n trange=500n trearm=1100n twidth=50n tphoton=1500n twindow=30n\n"


def range_run(folder, name, first, second, photon_depth=12e-3, held=11e-3, edges=(502e-9,)):
    """vout dips by first then swings by second after the change, and settles with a 50 ns time constant."""
    time = np.linspace(0, 1850e-9, 18501)
    vout = np.full_like(time, 1.35)
    vout += np.where((time >= 501e-9) & (time < 503e-9), first, 0.0)
    vout += np.where((time >= 503e-9) & (time < 505e-9), second, 0.0)
    vout += np.where(time >= 505e-9, 10e-3 * np.exp(-np.clip(time - 505e-9, 0, None) / 50e-9), 0.0)
    vout -= np.where((time >= 1501e-9) & (time < 1505e-9), photon_depth, 0.0)
    vhold = 2.28 - np.where(time > 1502e-9, held, 0.0)
    tpulse = np.zeros_like(time)
    for edge in (*edges, 1501.5e-9):
        tpulse[(time >= edge) & (time < edge + 3e-9)] = 3.3
    write_raw(folder / f"range_{name}.raw", {"time": time, "v(vout)": vout, "v(vhold)": vhold, "v(tpulse)": tpulse})


def test_range_change_in_both_directions(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(RANGE_PARAMETERS)
    range_run(tmp_path, "to_low", 30e-3, -20e-3, edges=(502e-9, 506e-9))
    range_run(tmp_path, "to_high", -20e-3, 30e-3, photon_depth=90e-3, held=80e-3)
    assert post.main(["range_change"]) == 0
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert values["to_low_glitches"] == 2
    assert values["to_high_glitches"] == 1
    assert values["to_low_excursion_mv"] == pytest.approx(30, abs=0.01)
    assert values["to_high_excursion_mv"] == pytest.approx(30, abs=0.01)
    # 10 mV decaying with 50 ns reaches 2 mV 80.5 ns after 505 ns.
    assert values["to_low_recovery_ns"] == pytest.approx(5 + 50 * np.log(5), abs=0.2)
    assert values["to_low_pulses"] == 1
    assert values["to_low_hold"] == pytest.approx(11 / 12, rel=1e-3)
    assert values["to_high_hold"] == pytest.approx(80 / 90, rel=1e-3)


def test_range_change_negative_excursion_and_missed_photon(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(RANGE_PARAMETERS)
    range_run(tmp_path, "to_low", 20e-3, -30e-3)
    range_run(tmp_path, "to_high", -130e-3, 20e-3, edges=(502e-9, 1200e-9))
    assert post.main(["range_change"]) == 0
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert values["to_low_excursion_mv"] == pytest.approx(-30, abs=0.01)
    assert values["to_high_excursion_mv"] == pytest.approx(-130, abs=0.01)
    assert values["to_high_pulses"] == 2

    (tmp_path / "range_to_high.raw").unlink()
    assert post.main(["range_change"]) == 1
    assert "range_to_high.raw" in capsys.readouterr().err
