"""Tests of the residue and TA bench's own figures (benches/ta_pedestal.py) on synthetic cycles
with known answers; no ngspice."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import ta_pedestal  # noqa: E402


def rows(gain, t0=200e-12, seam=-40e-12, n=12, slope_v_per_s=2e9):
    """Cycles r = seam .. seam + 165 ps: TIN = (r - seam) + 90 ps of pedestal, PED 90 ps, 15 ps edges,
    a drop of v(C_A) on a straight line, and t_x = t0 + gain (r - seam)."""
    r = seam + np.linspace(0, 165e-12, n)
    rs = r - seam
    return np.column_stack([r, rs + 90e-12, np.full(n, 90e-12), np.full(n, 15e-12),
                            slope_v_per_s * rs, np.full(n, 5e-3), t0 + gain * rs])


def test_figures_known_answer():
    fig = ta_pedestal.figures(rows(8.0), 1.2)
    assert fig["gain"] == pytest.approx(8.0)
    assert fig["t0_ps"] == pytest.approx(200.0)
    assert fig["seam_ps"] == pytest.approx(-40.0)
    assert fig["a_lin_pct"] == pytest.approx(0.0, abs=1e-6)
    assert fig["pedestal_ps"] == pytest.approx(90.0)
    assert fig["tin_edge_ps"] == pytest.approx(15.0)


def test_a_ta_that_does_not_stretch_fails():
    fig = ta_pedestal.figures(rows(0.006), 1.2)        # fires at a fixed time: gain ~ 0
    with pytest.raises(spice.SimError, match="does not stretch"):
        ta_pedestal.check_stretch(fig["gain"])
    ta_pedestal.check_stretch(ta_pedestal.figures(rows(2.0), 1.2)["gain"])


def test_figures_fail_with_too_few_cycles_near_the_seam():
    with pytest.raises(spice.SimError):
        ta_pedestal.figures(rows(8.0, n=5), 1.2)
