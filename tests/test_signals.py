import numpy as np
import pytest

from measure import signals

TAIL = 81.6e-9


def photoelectron(time, amplitude, start, idle=1.35):
    """Alpha-shaped fast part peaking 1.8 ns after start, with an 81.6 ns tail."""
    since = np.clip(time - start, 0, None)
    fast = (since / 1.8e-9) * np.exp(1 - since / 1.8e-9)
    tail = 0.09 * (1 - np.exp(-since / 2e-9)) * np.exp(-since / TAIL)
    return idle - amplitude * (fast + tail)


@pytest.fixture
def pulse():
    time = np.linspace(0, 400e-9, 40001)
    return time, photoelectron(time, 0.095, 100e-9)


# PULSE PEAK
def test_peak_of_known_pulse(pulse):
    time, vout = pulse
    idle = signals.mean_over(time, vout, 50e-9, 99e-9)
    depth, when = signals.negative_peak(time, vout, 100e-9, 130e-9, idle)
    assert depth == pytest.approx(0.095 * 1.053, rel=0.01)
    assert when - 100e-9 == pytest.approx(1.85e-9, abs=0.15e-9)


def test_positive_pulse_reads_negative(pulse):
    time, vout = pulse
    flipped = 2 * 1.35 - vout
    depth, _ = signals.negative_peak(time, flipped, 100e-9, 130e-9, 1.35)
    assert depth <= 0


def test_tail_time_constant(pulse):
    time, vout = pulse
    early = 1.35 - signals.value_at(time, vout, 150e-9)
    late = 1.35 - signals.value_at(time, vout, 150e-9 + TAIL)
    assert early / late == pytest.approx(np.e, rel=0.01)


def test_deepest_of_two_dips_in_both_orders():
    time = np.linspace(0, 100e-9, 10001)
    for early, late in ((0.05, 0.09), (0.09, 0.05)):
        trace = photoelectron(time, early, 10e-9) + photoelectron(time, late, 60e-9) - 1.35
        depth, when = signals.negative_peak(time, trace, 0, 100e-9, 1.35)
        assert depth == pytest.approx(0.09 * 1.053, rel=0.03)
        assert when == pytest.approx(11.85e-9 if early > late else 61.85e-9, abs=0.3e-9)


# EDGES
def test_crossing_slope_and_direction(pulse):
    time, vout = pulse
    when, slope = signals.falling_crossing(time, vout, 1.35 - 0.0475, 100e-9)
    assert 100e-9 < when < 102e-9
    assert slope < 0
    with pytest.raises(signals.MeasureError):
        signals.falling_crossing(time, 2 * 1.35 - vout, 1.35 - 0.0475, 100e-9)


def timing_pulses(edges, stop=1600e-9, width=3e-9):
    time = np.linspace(0, stop, 160001)
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = 3.3
    return time, level


def count(edges):
    time, level = timing_pulses(edges)
    found = signals.rising_edges(time, level, 1.0, 1.65)
    return signals.count_pulses(found, [300e-9, 1300e-9], 30e-9, 100e-9, (800e-9, 1000e-9))


def test_working_channel_counts_two():
    assert count([301e-9, 1301e-9])["pulses"] == 2


def test_missed_event_with_range_glitch_fails():
    result = count([810e-9, 1301e-9])
    assert result["pulses"] == 1
    assert result["range_glitches"] == 1


def test_missed_event_with_dark_glitch_is_reported():
    result = count([500e-9, 1301e-9])
    assert result["pulses"] == 2
    assert result["missed_events"] == 1
    assert result["dark_edges"] == 1


def test_double_fire_counts_three():
    assert count([301e-9, 310e-9, 1301e-9])["pulses"] == 3


def test_edges_before_release_are_ignored():
    assert count([50e-9, 301e-9, 1301e-9])["pulses"] == 2


# LINE FIT
def test_line_deviation_picks_largest_in_both_orders():
    # Second differences leave the fitted line alone, so each residual is known.
    counts = np.arange(1, 9)
    line = 0.012 * counts
    bend = np.array([1.0, -2.0, 1.0])
    for large_first in (True, False):
        residual = np.zeros(8)
        residual[0:3] += (3e-4 if large_first else 1e-4) * bend
        residual[5:8] += (1e-4 if large_first else 3e-4) * bend
        expected = np.max(np.abs(residual) / line) * 100
        assert signals.line_deviation_pct(counts, line + residual) == pytest.approx(expected, rel=1e-6)
        assert expected > 0.5
    assert signals.line_deviation_pct(counts, line) == pytest.approx(0, abs=1e-9)


def test_line_deviation_of_pedestal_is_zero():
    counts = np.arange(1, 9)
    assert signals.line_deviation_pct(counts, 0.003 + 0.012 * counts) == pytest.approx(0, abs=1e-9)


# RESET RESIDUE
def test_residue_of_either_sign():
    # A reset that recovers half a 90 mV drop, and one that overshoots by as much.
    assert signals.residue_pct(1.35, 1.35 - 0.045, -0.090) == pytest.approx(50)
    assert signals.residue_pct(1.35, 1.35 + 0.045, -0.090) == pytest.approx(50)
    assert signals.residue_pct(1.35, 1.35 - 0.045, 0.090) == pytest.approx(50)
    assert signals.residue_pct(1.35, 1.35 - 0.090, 0.090) == pytest.approx(100)
    with pytest.raises(signals.MeasureError):
        signals.residue_pct(1.35, 1.35, 0)


# FREQUENCY RESPONSE
def second_order(frequency, gain, natural, damping):
    s = 2j * np.pi * frequency
    w = 2 * np.pi * natural
    return gain * w ** 2 / (s ** 2 + 2 * damping * w * s + w ** 2)


def test_bandwidth_of_first_order():
    frequency = np.logspace(4, 10, 601)
    response = 2000 / (1 + 1j * frequency / 120e6)
    assert signals.magnitude_at(frequency, response, 100e3) == pytest.approx(2000, rel=1e-3)
    assert signals.bandwidth(frequency, response, 100e3) == pytest.approx(120e6, rel=0.01)
    assert signals.peaking_db(frequency, response, 100e3) == pytest.approx(0, abs=1e-3)


def test_peaking_of_second_order():
    frequency = np.logspace(4, 10, 2001)
    response = second_order(frequency, 250, 200e6, 0.4)
    expected = -20 * np.log10(2 * 0.4 * np.sqrt(1 - 0.4 ** 2))
    assert signals.peaking_db(frequency, response, 100e3) == pytest.approx(expected, abs=0.02)


def test_peaking_found_at_either_end_of_sweep():
    frequency = np.logspace(5, 9, 5)
    rising = np.array([1.0, 1.0, 1.0, 1.0, 1.2])
    falling = np.array([1.0, 1.2, 1.0, 1.0, 1.0])
    assert signals.peaking_db(frequency, rising, 1e5) == pytest.approx(20 * np.log10(1.2))
    assert signals.peaking_db(frequency, falling, 1e5) == pytest.approx(20 * np.log10(1.2))


def test_bandwidth_missing_fails():
    frequency = np.logspace(4, 6, 50)
    with pytest.raises(signals.MeasureError):
        signals.bandwidth(frequency, np.ones(50), 1e4)


# NOISE AND JITTER
def test_white_noise_rms():
    frequency = np.linspace(0, 1e9, 1001)
    density = np.full_like(frequency, 10e-9)
    assert signals.integrated_rms(frequency, density) == pytest.approx(10e-9 * np.sqrt(1e9))


def test_jitter_of_known_case():
    # 0.6 mV and 0.8 mV add to 1 mV; over 0.1 V/ns that is 10 ps.
    assert signals.jitter_seconds(0.6e-3, 0.8e-3, -0.1e9) == pytest.approx(10e-12)
    assert signals.jitter_seconds(0.8e-3, 0.6e-3, 0.1e9) == pytest.approx(10e-12)
    with pytest.raises(signals.MeasureError):
        signals.jitter_seconds(1e-3, 0, 0)
