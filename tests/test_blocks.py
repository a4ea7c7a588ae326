import numpy as np
import pytest

from measure import blocks, post, signals
from rawwriter import write_raw


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# SLOPES
def test_slope_range_of_a_bent_follower():
    hold = np.linspace(0.8, 1.9, 221)
    # Gain 0.98 up to 1.5 V, then 0.5 as the source leaves saturation.
    vhold = 0.98 * hold + 0.9 - 0.48 * np.clip(hold - 1.5, 0, None)
    assert blocks.slope_range(hold, vhold, 1.0, 1.4) == pytest.approx((0.98, 0.98))
    low, high = blocks.slope_range(hold, vhold, 1.2, 1.6)
    assert low == pytest.approx(0.5)
    assert high == pytest.approx(0.98)
    with pytest.raises(signals.MeasureError):
        blocks.slope_range(hold, vhold, 0.5, 1.4)
    with pytest.raises(signals.MeasureError):
        blocks.slope_range(hold[::-1], vhold[::-1], 1.0, 1.4)


# WHOLE BENCHES
def test_follower_reads_gain_below_idle(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(".param ithreshold=0\n")
    hold = np.linspace(0.8, 1.9, 221)
    for idle, expected in ((1.35, 0.98), (1.75, 0.5)):
        vhold = 0.98 * hold + 0.9 - 0.48 * np.clip(hold - 1.5, 0, None)
        write_raw(tmp_path / "follower_dc.raw", {"v(v-sweep)": hold, "v(hold)": hold, "v(vhold)": vhold,
                                                "v(vref)": np.full_like(hold, idle)})
        assert post.main(["follower_dc"]) == 0
        values = printed(capsys)
        assert values["gain_min"] == pytest.approx(expected)
        assert values["idle_v"] == pytest.approx(idle)
    (tmp_path / "follower_dc.raw").unlink()
    assert post.main(["follower_dc"]) == 1


def test_bias_start_settles_from_the_ramp(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(".param tramp=1u tstop=4u\n")
    time = np.linspace(0, 4e-6, 4001)
    vref = 1.35 - 0.1 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.1e-6)
    lines = {f"v(xdut.{line})": np.full_like(time, 0.84 if "vbn" in line else 2.4) for line in blocks.LINES}
    # One line settles twice as slowly as vref, from a smaller step.
    lines["v(xdut.vbp_cmp)"] = 2.4 + 0.02 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.2e-6)
    write_raw(tmp_path / "bias_start.raw", {"time": time, "v(xdut.vref)": vref, **lines,
                                            "i(vsupply)": np.full_like(time, -5e-3)})
    assert post.main(["bias_start"]) == 0
    values = printed(capsys)
    assert values["vref_settle_us"] == pytest.approx(0.1 * np.log(0.1 / 2e-3), rel=0.01)
    assert values["lines_settle_us"] == pytest.approx(0.2 * np.log(0.02 / 2e-3), rel=0.01)
    assert values["vbp_cmp_settle_us"] == pytest.approx(values["lines_settle_us"])
    assert values["vbn_tia_settle_us"] == 0
    assert values["vbn_str_v"] == pytest.approx(0.84)
    assert values["vref_v"] == pytest.approx(1.35, abs=1e-6)
    assert values["supply_ma"] == pytest.approx(5.0)
    (tmp_path / "run.sp").write_text(".param tramp=1u\n")
    assert post.main(["bias_start"]) == 1
    assert "tstop" in capsys.readouterr().err
