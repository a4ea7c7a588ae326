import numpy as np
import pytest

from measure import events, post, signals

DECK = """* deck
.param twindow=540n
xhigh_8 cathode anode sipm_fire n=8 tphoton=1800n
xlow_60 cathode anode sipm_fire n=60 tphoton=10800n
xhigh_1 cathode anode sipm_fire n=1 tphoton=600n
xquiet cathode anode sipm_quiet n=331
"""


# FIRING BRANCHES
def test_branches_in_time_order():
    assert events.firing_branches(DECK) == [
        ("high_1", 1, pytest.approx(600e-9)), ("high_8", 8, pytest.approx(1800e-9)),
        ("low_60", 60, pytest.approx(10800e-9))]
    assert [events.range_of(name) for name, _, _ in events.firing_branches(DECK)] == ["high", "high", "low"]


def test_branch_with_cell_parameters():
    deck = "xhigh_1 cathode anode sipm_fire n=1 tphoton=500n vbd={vbd}\n"
    assert events.firing_branches(deck) == [("high_1", 1, pytest.approx(500e-9))]


def test_deck_without_plain_branch_fails():
    with pytest.raises(signals.MeasureError, match="no SiPM branch"):
        events.firing_branches("xquiet cathode anode sipm_quiet n=400\n")
    with pytest.raises(signals.MeasureError, match="not a SPICE number"):
        events.firing_branches("xone cathode anode sipm_fire n=1 tphoton={tphoton1}\n")
    with pytest.raises(signals.MeasureError, match="no range"):
        events.range_of("middle_3")


# EDGES PER EVENT
def test_double_fire_and_missed_event():
    photons = [600e-9, 1200e-9, 1800e-9]
    edges = [601.2e-9, 1201.1e-9, 1213.5e-9, 1500e-9, 2500e-9]
    counts, outside = events.edges_per_event(edges, photons, 540e-9)
    assert counts == [1, 3, 0]
    assert outside == 1


def test_edge_before_photon_is_outside():
    counts, outside = events.edges_per_event([599e-9], [600e-9], 540e-9)
    assert counts == [0]
    assert outside == 1


def test_overlapping_windows_fail():
    with pytest.raises(signals.MeasureError, match="overlap"):
        events.edges_per_event([], [600e-9, 1000e-9], 540e-9)


def test_range_extremes_in_both_orders():
    names = ["high_1", "high_8", "high10u_3", "low_1", "low_60"]
    for counts in ([1, 2, 1, 0, 1], [2, 1, 1, 1, 0]):
        extremes = events.range_extremes(names, counts)
        assert extremes == {"high": (1, 2), "low": (0, 1)}
    with pytest.raises(signals.MeasureError):
        events.range_extremes(names, [1, 1])


# LARGEST MOVE
def bumps(first, second):
    time = np.linspace(0, 2e-6, 20001)
    level = np.full_like(time, 1.35)
    level += first * np.exp(-((time - 0.6e-6) / 30e-9) ** 2)
    level += second * np.exp(-((time - 1.2e-6) / 60e-9) ** 2)
    return time, level


def test_largest_move_of_either_sign_in_both_orders():
    for first, second in ((-2e-3, 2.5e-3), (2.5e-3, -2e-3), (2e-3, -2.5e-3)):
        time, level = bumps(first, second)
        move = events.largest_move(time, level, 0.5e-6, 1.9e-6, 0.1e-6, 0.4e-6)
        assert move == pytest.approx(2.5e-3, rel=1e-3)


def test_largest_move_outside_run_fails():
    time, level = bumps(1e-3, 0)
    with pytest.raises(signals.MeasureError):
        events.largest_move(time, level, 0.5e-6, 2.5e-6, 0.1e-6, 0.4e-6)


# CHARGE
def test_area_of_exponential_tail():
    # 10 mV with an 81.6 ns tail holds 0.816 mV us; a positive pulse reads negative.
    time = np.linspace(0, 3e-6, 30001)
    tail = 0.01 * np.exp(-np.clip(time - 0.5e-6, 0, None) / 81.6e-9) * (time >= 0.5e-6)
    assert events.area_below(time, 1.35 - tail, 1.35, 0.5e-6, 2.5e-6) == pytest.approx(0.816e-9, rel=1e-3)
    assert events.area_below(time, 1.35 + tail, 1.35, 0.5e-6, 2.5e-6) == pytest.approx(-0.816e-9, rel=1e-3)


# FLAT HELD VALUE
def test_flat_from_a_known_creep():
    # Rising by 10 mV with a 50 ns time constant, it is within 0.1 mV of the end after 50 ln(100) ns.
    time = np.linspace(0, 1e-6, 100001)
    held = 1.0 + 0.01 * (1 - np.exp(-time / 50e-9))
    assert events.flat_from(time, held, 0, 1e-6, 0.1e-3) == pytest.approx(50e-9 * np.log(100), rel=2e-3)
    assert events.flat_from(time, 2 - held, 0, 1e-6, 0.1e-3) == pytest.approx(50e-9 * np.log(100), rel=2e-3)
    assert events.flat_from(time, held, 0, 1e-6, 20e-3) == 0


def test_flat_from_needs_tolerance_and_span():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(signals.MeasureError):
        events.flat_from(time, np.ones(101), 0, 1e-6, 0)
    with pytest.raises(signals.MeasureError):
        events.flat_from(time, np.ones(101), 0, 2e-6, 1e-3)


# POST
def test_post_without_raw_file_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK + ".param vdd=3.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["large_pulses"]) == 1
    assert "large_pulses.raw" in capsys.readouterr().err
