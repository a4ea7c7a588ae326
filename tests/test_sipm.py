import pytest


@pytest.mark.parametrize("cells", [1, 8])
def test_branch_quenches_and_recharges(ngspice, cells):
    result, _ = ngspice("sipm_quench.sp", {"n": cells})
    assert result["latch"] < 0.01
    assert result["fast"] == pytest.approx(cells * 18e-15 * 7, rel=0.05)
    assert result["charge"] == pytest.approx(cells * 68e-15 * 7, rel=0.02)
    assert abs(result["current"]) < cells * 5.8e-6 * 0.02
