"""model.tdc.MeasuredTdc and Plant(tdc=...): the transistor TDC as the tdc bench's short method
measures it. The rows below are written for these tests (a line of gain 8 with a floor and a
fall at the seam), not copied from a run."""
import math

import numpy as np
import pytest

from model.dco import dco_law_fit
from model.inputs import ModelError
from model.plant import Plant
from model.tdc import MeasuredTdc

F_MHZ = 2000.0
TC = 1e-6 / F_MHZ


def line_rows(gain=8.0, t0=1.0e-9, seam=-0.1, ckr=0.35e-9, residues=(-0.09, 0.0, 0.25, 0.5, 0.75)):
    return [(r, math.floor((t0 + gain * r * TC) / TC - 0.4), 0, t0 + gain * r * TC,
             ckr + (0.1e-9 if r < 0 else 0.0)) for r in residues]


def fit(**kw):
    rows16 = kw.pop("rows16", None)
    return {"f_mhz": F_MHZ, "trim": kw.pop("trim", 8), "rows": line_rows(**kw), "rows16": rows16,
            "beta": 0.4, "seam": -0.1}


def test_line_and_codes():
    m = MeasuredTdc(fit())
    assert m.crossing_s(0.5 * TC, 8) == pytest.approx(1.0e-9 + 4 * TC)
    # extrapolated on the end slope
    assert m.crossing_s(0.9 * TC, 8) == pytest.approx(1.0e-9 + 7.2 * TC)
    f, ovf = m.code(0.5, TC, 8, 16)
    assert (f, ovf) == (math.floor((1.0e-9 + 4 * TC) / TC - 0.4), 0)
    assert m.gain(8) == pytest.approx(8.0)
    assert m.lsb_s(8, TC) == pytest.approx(TC / 8)


def test_timeout_sets_ovf():
    m = MeasuredTdc(fit())
    # t/Tc + 1.5 > time-out
    assert m.code(0.75, TC, 8, 9) == (9, 1)


def test_seam_moves_the_count():
    m = MeasuredTdc(fit())
    # REF 0.05 Tc after a CKC edge at phase 3: taken by that edge (seam -0.1), residue -0.05
    n, r = m.count_residue(3.05, TC)
    assert n == 4 - 1 and r == pytest.approx(-0.05)
    n, r = m.count_residue(3.15, TC)
    assert n == 4 and r == pytest.approx(0.85)


def test_ckr_late_at_the_seam():
    m = MeasuredTdc(fit())
    assert m.ckr_delay_s(-0.09, TC) == pytest.approx(0.45e-9)
    assert m.ckr_delay_s(0.5, TC) == pytest.approx(0.35e-9)
    assert m.ckr_delay_s(5.0, TC) == pytest.approx(0.35e-9)     # clamped, not extrapolated


def test_trim_moves_the_curve_linearly():
    rows16 = [(r, 0, 0, 1.0e-9 + 10 * r * TC, 0.35e-9) for r in (0.3, 0.45, 0.6, 0.75)]
    m = MeasuredTdc(fit(rows16=rows16))
    assert m.crossing_s(0.5 * TC, 16) == pytest.approx(1.0e-9 + 5 * TC, rel=1e-6)
    assert m.crossing_s(0.5 * TC, 12) == pytest.approx(1.0e-9 + 4.5 * TC, rel=1e-6)
    with pytest.raises(ModelError):
        MeasuredTdc(fit()).crossing_s(0.5 * TC, 12)


def test_falling_crossing_is_kept():
    f = fit()
    f["rows"][0] = (-0.09, 3, 0, 1.5e-9, 0.45e-9)        # crossing above the next one's
    m = MeasuredTdc(f)
    assert m.crossing_s(-0.09 * TC, 8) == pytest.approx(1.5e-9)


def test_bad_fits():
    with pytest.raises(ModelError):
        MeasuredTdc({"f_mhz": F_MHZ})
    f = fit()
    f["rows"] = f["rows"][:2]
    with pytest.raises(ModelError):
        MeasuredTdc(f)


def test_plant_takes_the_measured_tdc():
    law = dco_law_fit([16] * 3, [0, 512, 1023], [3.9e9, 4.0e9, 4.1e9])
    m = MeasuredTdc(fit())
    plant = Plant(law, 40, 10.0, 0.0, band=16, dac=512, trim=8, tdc=m)
    w = plant.sample(10e-9)
    tc = 2 / 4.0e9
    phi_c = 4.0e9 * 10e-9 / 2
    n, r = m.count_residue(phi_c, tc)
    f, ovf = m.code(r, tc, 8, 16)
    assert (w.count, w.fine_code, w.ovf) == (n, f, ovf)
    assert w.t_ckr_s == pytest.approx(10e-9 + r * tc + m.ckr_delay_s(r, tc))
    assert np.isfinite(w.residue_tc)
