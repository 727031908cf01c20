"""Tests of the logic bench's own measurements and judging (benches/logic.py), with known
answers: no RTL simulation (the offset sweep's reference runs in the phase-domain model). Tolerances catch a factor of 2, a swapped edge or a sign; where a worst
is picked, unequal values come in both orders; a missing or garbled input must fail.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
# benches/ after the root: benches/model.py shares its name with the model package
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import logic  # noqa: E402
from logic import BenchError  # noqa: E402
from model.dco import dco_frequency_hz  # noqa: E402


# ---------------------------------------------------------------- the stand-in law
def test_plain_law_spans_the_architecture_range():
    law = logic.plain_law()
    assert dco_frequency_hz(law, 0, 0) == pytest.approx(2.35e9, rel=1e-9)
    assert dco_frequency_hz(law, 31, 1023) == pytest.approx(5.45e9, rel=1e-9)
    # K_D 0.35 MHz a code in every band; bands about 2.5 % apart
    for b in (0, 16, 31):
        kd = (dco_frequency_hz(law, b, 1023) - dco_frequency_hz(law, b, 0)) / 1023
        assert kd == pytest.approx(0.35e6, rel=1e-9)
    step = dco_frequency_hz(law, 17, 0) / dco_frequency_hz(law, 16, 0) - 1
    assert step == pytest.approx(0.0253, abs=0.001)


def test_plain_law_scale_and_kd():
    slow = logic.plain_law(scale=0.74)
    assert dco_frequency_hz(slow, 31, 1023) == pytest.approx(0.74 * 5.45e9, rel=1e-9)
    half = logic.plain_law(kd_hz=0.175e6)
    kd = (dco_frequency_hz(half, 5, 1023) - dco_frequency_hz(half, 5, 0)) / 1023
    assert kd == pytest.approx(0.175e6, rel=1e-9)
    assert dco_frequency_hz(half, 31, 1023) == pytest.approx(5.45e9, rel=1e-9)


@pytest.mark.parametrize("err_hz", [0.0, 40e6, 80e6, -40e6])
def test_law_leaving_puts_band_16_off_by_the_error(err_hz):
    law = logic.law_leaving(40, err_hz)
    assert dco_frequency_hz(law, 16, 512) - 4.0e9 == pytest.approx(err_hz, abs=1.0)
    # the neighbours are farther from the channel than band 16 by more than one count of band
    # search's 16-cycle sum (12.5 MHz of DCO at 100 MHz)
    for b in (15, 17):
        assert abs(dco_frequency_hz(law, b, 512) - 4.0e9) > abs(err_hz) + 12.5e6
    assert logic.band_error_mhz(law, 16, 40) == pytest.approx(abs(err_hz) / 1e6, abs=1e-6)


def test_crossing_offset_sets_the_end_bin():
    tc = 2.0 / 4.0e9
    for off in (0.1, 0.5, 0.9):
        t_x = logic.crossing_offset_s(40, off)
        assert t_x / tc + 2 == pytest.approx(3 + off, abs=1e-12)   # phi_0 = t_x / Tc + 2
    # FCW 32: a longer counter period, a longer delay for the same phi_0
    assert logic.crossing_offset_s(32, 0.5) == pytest.approx(1.5 * 2.0 / 3.2e9, rel=1e-12)
    for bad in (-0.1, 1.0):
        with pytest.raises(BenchError):
            logic.crossing_offset_s(40, bad)


# ---------------------------------------------------------------- lock flags
def test_first_lock_drops_and_held_to_end():
    lock = [0, 0, 0, 1, 1, 0, 1, 1, 1, 1]
    assert logic.first_lock(lock) == 3
    assert logic.lock_drops(lock, 3) == 1
    assert logic.lock_drops(lock, 6) == 0
    assert logic.held_to_end(lock) == 4
    assert logic.held_to_end([1, 1, 1]) == 3
    assert logic.held_to_end([1, 1, 0]) == 0
    assert logic.first_lock([0, 0, 0]) is None


def test_relock_cycle():
    lock = [1, 1, 1, 0, 0, 0, 1, 1]
    assert logic.relock_cycle(lock, 1) == 6
    assert logic.relock_cycle([1, 1, 1, 1], 1) is None       # never lost
    assert logic.relock_cycle([1, 1, 0, 0], 1) is None       # lost for good


def test_lock_time_us():
    t_ckr = [10.2e-9, 20.3e-9, np.nan, 40.1e-9]
    assert logic.lock_time_us(t_ckr, 10e-9, 3) == pytest.approx(0.0301, abs=1e-9)
    assert logic.lock_time_us(t_ckr, 20e-9, 1) == pytest.approx(0.0003, abs=1e-9)
    with pytest.raises(BenchError):
        logic.lock_time_us(t_ckr, 10e-9, 2)    # a dropped REF pulse: no CKR edge


@pytest.mark.parametrize("bad", [[], [0, 2, 1], [[0, 1]], [0, 0.5]])
def test_lock_flags_garbled(bad):
    with pytest.raises(BenchError):
        logic.first_lock(bad)


def test_lock_drops_start_outside():
    with pytest.raises(BenchError):
        logic.lock_drops([1, 1], 2)


# ---------------------------------------------------------------- REF from the CKC edges
def test_ref_ckc_distance_known_answer_both_orders():
    use = [True, True, True]
    # residues 0.5, 0.25 and 0.9 Tc: distances 4, 2 and 0.8 LSB; the least is 0.8
    assert logic.ref_ckc_distance_lsb([0.5, 0.25, 0.9], use) == pytest.approx(0.8, abs=1e-12)
    assert logic.ref_ckc_distance_lsb([0.9, 0.25, 0.5], use) == pytest.approx(0.8, abs=1e-12)
    # an edge just before REF (r near 1) is as near as one just after (r near 0)
    assert logic.ref_ckc_distance_lsb([0.05, 0.5], [True, True]) == pytest.approx(0.4)
    assert logic.ref_ckc_distance_lsb([0.95, 0.5], [True, True]) == pytest.approx(0.4)


def test_ref_ckc_distance_only_the_cycles_used():
    r = [0.01, 0.5, 0.375]
    assert logic.ref_ckc_distance_lsb(r, [False, True, True]) == pytest.approx(3.0)
    assert logic.ref_ckc_distance_lsb(r, [True, True, False]) == pytest.approx(0.08)


@pytest.mark.parametrize("r, use", [([0.5], [False]), ([0.5, 0.4], [True]),
                                    ([np.nan, 0.5], [True, True]), ([1.0], [True]),
                                    ([-0.1], [True])])
def test_ref_ckc_distance_garbled(r, use):
    with pytest.raises(BenchError):
        logic.ref_ckc_distance_lsb(r, use)


# ---------------------------------------------------------------- TDC and error figures
def test_fullscale_err():
    assert logic.fullscale_err_lsb(10.0, 8) == pytest.approx(0.0)     # G = 10 x 32/40 = 8
    assert logic.fullscale_err_lsb(10.0, 7) == pytest.approx(0.25)    # 7.75
    assert logic.fullscale_err_lsb(10.0, 9) == pytest.approx(0.25)    # 8.25, a magnitude
    assert logic.fullscale_err_lsb(7.0, 16) == pytest.approx(1.0)


def test_nearest_band_and_search_counts():
    law = logic.law_leaving(40, 40e6)
    assert logic.nearest_band_error_mhz(law, 40) == pytest.approx(40.0, abs=1e-6)
    law = logic.law_leaving(40, -30e6)
    assert logic.nearest_band_error_mhz(law, 40) == pytest.approx(30.0, abs=1e-6)
    # steps in band search only, the first edge of each search left out
    count = [0, 14, 28, 41, 61, 81, 95, 109]
    state = [0, 0, 0, 0, 1, 1, 0, 0]
    assert list(logic.search_counts(count, state)) == [14, 14, 13, 14]
    assert list(logic.search_counts(count[::-1], state[::-1])) == [-14, -13, -14, -14]
    with pytest.raises(BenchError):
        logic.search_counts(count, [1] * 8)
    with pytest.raises(BenchError):
        logic.search_counts(count, state[:-1])


def test_max_abs_e_lsb_used_samples_only():
    e = [0, 1, -1, 3, -19, 2]        # half LSB
    valid = [1, 1, 1, 1, 1, 1]
    assert logic.max_abs_e_lsb(e, valid, 0) == pytest.approx(9.5)
    assert logic.max_abs_e_lsb(e, valid, 0, 4) == pytest.approx(1.5)
    assert logic.max_abs_e_lsb([0, 19, -3], [1, 1, 1], 0) == pytest.approx(9.5)
    # a held sample (valid 0) is not an error the loop acted on
    assert logic.max_abs_e_lsb(e, [1, 1, 1, 1, 0, 1], 0) == pytest.approx(1.5)
    assert logic.e_over_count(e, valid, 0) == 1               # 9.5 LSB
    assert logic.e_over_count([5, -6, 4, -4], [1, 1, 1, 1], 0) == 2   # 2.5 and 3 LSB over 2
    with pytest.raises(BenchError):
        logic.max_abs_e_lsb(e, valid, 6)
    with pytest.raises(BenchError):
        logic.max_abs_e_lsb(e, [0] * 6, 0)
    with pytest.raises(BenchError):
        logic.max_abs_e_lsb(e, [1, 1], 0)


def test_compare_outputs():
    ref = {k: 0 for k in logic.OUTPUTS}
    assert logic.compare_outputs(dict(ref), ref) == []
    rtl = dict(ref, dac=1, lock=1)
    assert logic.compare_outputs(rtl, ref) == ["dac", "lock"]
    assert logic.compare_outputs(ref, rtl) == ["dac", "lock"]
    assert logic.compare_outputs(dict(ref, e=None), ref) == ["e"]     # an unknown bit
    with pytest.raises(BenchError):
        logic.compare_outputs({k: 0 for k in logic.OUTPUTS if k != "valid"}, ref)


def test_parse_tb_counts():
    assert logic.parse_tb_counts("FAIL: x\n23 passed, 0 failed\n") == (23, 0)
    assert logic.parse_tb_counts("3 passed, 12 failed") == (3, 12)
    for bad in ("", "23 passed\n", "23 passed, 0 failed\ntrailing", "passed, failed"):
        with pytest.raises(BenchError):
            logic.parse_tb_counts(bad)


# ---------------------------------------------------------------- tally and judge
def test_tally_known_misses():
    results = {"a": ({}, {"x": (True, ""), "y": (False, "y off")}),
               "b": ({}, {"x": (False, "x off")})}
    assert logic.tally(results, known={})[:2] == (2, 0)
    assert logic.tally(results, known={"a.y": "why"})[:2] == (1, 1)
    assert logic.tally(results, known={"a.y": "why", "b.x": "why"})[:2] == (0, 2)
    # a listed check that passes, or one that does not exist, is a failure
    assert logic.tally(results, known={"a.x": "why"})[:2] == (3, 0)
    assert logic.tally(results, known={"a.z": "why"})[:2] == (3, 0)


def _run(n, lock, **kw):
    out = {k: np.zeros(n, dtype=int) for k in logic.OUTPUTS}
    out["lock"] = np.asarray(lock)
    out["trim"][:] = 8
    out["band"][:] = 16
    out["f0"][:] = 3
    out["valid"][:] = 1
    out.update(kw.pop("out", {}))
    run = dict(cycles=n, mismatches=0, first_mismatch="", out=out, count=np.arange(n) * 20,
               residue_tc=np.full(n, 0.5), t_ckr_s=np.arange(n) * 10e-9 + 10.3e-9,
               t_ref_s=np.arange(n) * 10e-9 + 10e-9, law=logic.law_leaving(40, 0.0))
    run.update(kw)
    return run


def test_judge_cold_start():
    n = 600
    lock = np.r_[np.zeros(100, int), np.ones(n - 100, int)]
    case = logic.Case("coldstart_fcw40", "cold", law=dict(err_hz=0.0))
    fig, chk = logic.judge(case, _run(n, lock))
    assert fig["us"] == pytest.approx(1.0003, abs=1e-9)     # CKR of cycle 100 from REF 0
    assert fig["ref_ckc_distance_lsb"] == pytest.approx(4.0)
    assert all(ok for ok, _ in chk.values()), chk
    # a drop after lock, a mismatch, a wrong trim: each fails its check
    lock2 = lock.copy()
    lock2[300] = 0
    _, chk = logic.judge(case, _run(n, lock2, mismatches=3, first_mismatch="edge 5"))
    assert not chk["lock_held"][0] and not chk["bit_exact"][0]
    run = _run(n, lock)
    run["out"]["trim"][:] = 6
    _, chk = logic.judge(case, run)
    assert not chk["fullscale"][0]


def test_judge_held_lock_and_band_err():
    n = 400
    lock = np.r_[np.zeros(50, int), np.ones(n - 50, int)]
    case = logic.Case("d", "hold", dropped=(200,))
    _, chk = logic.judge(case, _run(n, lock))
    assert chk["locked_before"][0] and chk["lock_held"][0]
    lock2 = lock.copy()
    lock2[210:220] = 0
    _, chk = logic.judge(case, _run(n, lock2))
    assert not chk["lock_held"][0]
    far = logic.Case("f", "band_err", config=dict(force_band=1, band_cfg=0))
    run = _run(n, np.zeros(n, int))
    run["out"]["band"][:] = 0
    run["out"]["band_err"][50:] = 1
    _, chk = logic.judge(far, run)
    assert all(ok for ok, _ in chk.values()), chk
    _, chk = logic.judge(far, _run(n, lock))
    assert not chk["never_locks"][0] and not chk["band_err"][0] and not chk["band_kept"][0]


def test_every_case_has_a_kind_with_checks():
    kinds = {"cold", "calfail", "hold", "held_run", "band_err", "relock"}
    assert {c.kind for c in logic.CASES.values()} <= kinds
    for key in logic.KNOWN_MISSES:
        assert key.split(".")[0] in logic.CASES


# ---------------------------------------------------------------- the offset sweep
def test_reference_distance_odd_channel_end_bins():
    # FCW 39 with the end bins 0.15 and 0.85 code wide: the end-bin walk shifts the seed by a
    # code so the locked phases sit near 2 and 6 LSB (1.63 LSB; 1.13 without the walk, 0.12
    # with the shift's sign swapped); a small offset needs no shift
    case = logic.CASES["coldstart_fcw39"]
    assert 1.5 <= logic.reference_distance_lsb(case, 0.85) <= 2.1
    assert 1.5 <= logic.reference_distance_lsb(case, 0.05) <= 2.1


def test_offset_sweep_input_checked():
    with pytest.raises(BenchError):
        logic.reference_distance_lsb(logic.CASES["coldstart_fcw39"], 1.0)
    with pytest.raises(BenchError):
        logic.main(["--offset-sweep", "--cases", "coldstart_fcw39"])
