"""Tests of the loop driver and the model's figures (model/loop.py, model/figures.py,
model/linear.py) with known answers: a reference phase step through a known P and PI loop in
closed form, the TIE of a known limit cycle, the cold-start time of a known lock edge, the
comparison of two step responses, the worst of unequal channels in both orders; injections
(dropped REF, sample error) reach the controller as the architecture says; garbled input fails.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from model import figures  # noqa: E402
from model.inputs import ModelError  # noqa: E402
from model.linear import phase_step_response_lsb  # noqa: E402
from model.loop import reference_edges_s, run_loop  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.tdc import gray_to_bin  # noqa: E402
from model_stand_ins import (AlternatingController, ConstantController,  # noqa: E402
                             PIController, linear_law)

KD = 0.35e6
T_REF = 10e-9
FCW = 40
F_DCO = FCW * 100e6
DAC0 = 500


def locked_plant(fcw=FCW, trim=8, latency_s=0.0):
    """Linear law with f = FCW x 100 MHz at DAC0; TA gain 8 at trim 8; f0 = 3; REF half a
    counter period from a CKC edge (the DCO's phase starts at one DCO cycle: r = 0.5)."""
    law = linear_law(fcw * 100e6 - KD * DAC0, KD)
    return Plant(law, fcw, gain16=10.0, crossing_offset_s=2.0 / (fcw * 100e6), trim=trim,
                 dac=DAC0, latency_s=latency_s, phase_dco_cycles=1.0)


def ref_step_run(ctl, plant, step_s, cycles=120, k_step=40):
    ref = reference_edges_s(cycles, step_cycle=k_step, phase_step_s=step_s)
    return run_loop(ctl, plant, cycles, ref_edges_s=ref)


def test_p_loop_phase_step_has_the_closed_form():
    # P alone with 4 K_D T Kp = 1/4: e_{k+2} = e_{k+1} - e_k / 4, a double root at 1/2, so
    # e_m = s (1 + m) 2^-m from the step on (s the step in LSB)
    kp = 0.25 / (4 * KD * T_REF)
    ctl = PIController(FCW, kp, 0.0, f0=3, dac0=DAC0, trim=8, integer_dac=False)
    step_s = 6 / F_DCO              # REF 6 DCO cycles later: -24 LSB (P moves the DAC 429 codes)
    trace = ref_step_run(ctl, locked_plant(), step_s)
    d = figures.step_response_lsb(trace, 40)
    s = -4 * F_DCO * step_s
    m = np.arange(d.size)
    closed = s * (1 + m) * 0.5 ** m
    # the TDC's quantization (1 LSB) and CKR's place in the cycle are all that differ
    assert np.max(np.abs(d - closed)) < 0.75
    assert d[0] == pytest.approx(s, abs=1.0) and d[2] == pytest.approx(0.75 * s, abs=1.5)
    # the linear model gives the closed form exactly
    lin = phase_step_response_lsb(d.size, s, kp, 0.0, KD, T_REF)
    assert np.max(np.abs(lin - closed)) < 1e-9 * abs(s)


def test_pi_loop_phase_step_has_the_closed_form():
    # PI with G = 4 K_D T, G Kp = 8/27 and G Ki = 1/27: the error's characteristic polynomial
    # z^3 - 2 z^2 + (1 + G Kp + G Ki) z - G Kp = (z - 2/3)^3, and from e_0 = e_1 = s,
    # e_2 = 2 s / 3: e_m = s (1 + 3 m / 4 - m^2 / 4) (2/3)^m
    kd = 1.4e6
    g = 4 * kd * T_REF
    kp, ki = 8 / 27 / g, 1 / 27 / g
    law = linear_law(F_DCO - kd * DAC0, kd)
    plant = Plant(law, FCW, gain16=10.0, crossing_offset_s=2.0 / F_DCO, trim=8, dac=DAC0,
                  phase_dco_cycles=1.0)
    ctl = PIController(FCW, kp, ki, f0=3, dac0=DAC0, trim=8, integer_dac=False)
    d = figures.step_response_lsb(ref_step_run(ctl, plant, 6 / F_DCO), 40)
    m = np.arange(d.size)
    closed = -24.0 * (1 + 0.75 * m - 0.25 * m ** 2) * (2 / 3) ** m
    # quantization and CKR's place in the cycle (r = 0.5: 0.25 ns late) differ: 0.67 LSB seen
    assert np.max(np.abs(d - closed)) < 1.0
    assert closed[3] == pytest.approx(-24.0 * 8 / 27)
    assert np.max(np.abs(phase_step_response_lsb(d.size, -24.0, kp, ki, kd, T_REF) - closed)) \
        < 1e-9


def test_pi_loop_phase_step_follows_the_linear_model():
    kp, ki = 9.0, 0.25
    ctl = PIController(FCW, kp, ki, f0=3, dac0=DAC0, trim=8, integer_dac=False)
    trace = ref_step_run(ctl, locked_plant(latency_s=0.5e-9), 6 / F_DCO, cycles=160)
    d = figures.step_response_lsb(trace, 40)
    lin = phase_step_response_lsb(d.size, -24.0, kp, ki, KD, T_REF, latency_s=0.75e-9)
    assert np.max(np.abs(d - lin)) < 1.0                  # against a 24 LSB step
    assert np.abs(d[-20:]).max() < 1.5                    # type II: settles to 0
    # a loop gain twice as large, or the step's sign turned round, is far off
    assert np.max(np.abs(d - phase_step_response_lsb(d.size, -24.0, kp, ki, 2 * KD, T_REF))) > 5
    assert np.max(np.abs(d - phase_step_response_lsb(d.size, 24.0, kp, ki, KD, T_REF))) > 20


def test_reference_frequency_step_is_followed_with_no_phase_error():
    # REF 500 kHz faster from cycle 40: the DCO follows to FCW x 100.5 MHz, 57 codes more
    # (type II: the phase error goes back to 0)
    ctl = PIController(FCW, 9.0, 0.25, f0=3, dac0=DAC0, trim=8, integer_dac=False)
    ref = reference_edges_s(400, step_cycle=40, freq_step_hz=500e3)
    assert ref[41] - ref[40] == pytest.approx(1 / 100.5e6, rel=1e-12)
    trace = run_loop(ctl, locked_plant(), 400, ref_edges_s=ref)
    assert np.mean(trace.f_dco_hz[-50:]) == pytest.approx(FCW * 100.5e6, abs=50e3)
    d = figures.step_response_lsb(trace, 40)
    assert np.abs(d[-50:]).max() < 1.5 and np.abs(d).max() > 5


def test_dco_frequency_step_is_pulled_back():
    ctl = PIController(FCW, 9.0, 0.25, f0=3, dac0=DAC0, trim=8)
    trace = run_loop(ctl, locked_plant(), 300, dco_steps_hz={50: 2e6})
    dac = np.asarray(trace.out["dac"], dtype=float)
    # 2 MHz is 5.7 codes: the integrator takes it over, the DCO comes back to FCW x 100 MHz
    assert np.mean(dac[-50:]) == pytest.approx(DAC0 - 2e6 / KD, abs=1.0)
    assert np.mean(trace.f_dco_hz[-50:]) == pytest.approx(F_DCO, abs=0.2e6)


def test_limit_cycle_tie_has_its_known_peak_to_peak():
    # codes DAC0 +- 10 on alternate cycles: f +- 3.5 MHz for 10 ns each, a triangle of phase
    # of 3.5 MHz x 10 ns = 0.035 DCO cycles peak to peak, 8.75 ps at 4.0 GHz
    ctl = AlternatingController(DAC0, 10, trim=8)
    trace = run_loop(ctl, locked_plant(), 2200)
    dj = figures.dj_tie_pp_ps(trace, trace.t_ref_s[100], 20e-6)
    assert dj == pytest.approx(10 * KD * T_REF / F_DCO * 1e12, rel=0.01)
    still = run_loop(ConstantController(DAC0, trim=8), locked_plant(), 2200)
    assert figures.dj_tie_pp_ps(still, still.t_ref_s[100], 20e-6) < 1e-3


def test_coldstart_reads_the_first_lock_edge():
    ctl = ConstantController(DAC0, trim=8, lock_at=250)
    trace = run_loop(ctl, locked_plant(), 400)
    # edge 250 is the first with the flag; CKR is within one Tc (0.5 ns) after REF
    assert figures.coldstart_us(trace) == pytest.approx(2.5, abs=0.6e-3)
    assert figures.coldstart_us(trace, startup_s=0.2e-6) == pytest.approx(2.7, abs=0.6e-3)
    assert figures.lock_start_s(trace) == pytest.approx(trace.t_ckr_s[250])


def test_no_lock_fails_the_figures():
    trace = run_loop(ConstantController(DAC0, trim=8, lock_at=10 ** 6), locked_plant(), 2200)
    with pytest.raises(ModelError):
        figures.coldstart_us(trace)
    with pytest.raises(ModelError):
        figures.dj_tie_pp_ps(trace, trace.t_ref_s[10])
    short = run_loop(ConstantController(DAC0, trim=8), locked_plant(), 500)
    with pytest.raises(ModelError):
        figures.dj_tie_pp_ps(short, short.t_ref_s[10])          # 20 us not in the run


def test_dropped_ref_pulse_skips_an_edge_and_the_count_steps_fcw():
    ctl = ConstantController(DAC0, trim=8)
    run_loop(ctl, locked_plant(), 60, dropped=[30])
    assert ctl.edges == 59
    steps = [(gray_to_bin(b[0]) - gray_to_bin(a[0])) % 64 for a, b in zip(ctl.words, ctl.words[1:])]
    # edge 29 reads cycle 28, edge 31 (no edge 30) cycle 29, edge 32 cycle 31: two periods
    assert steps[29] == FCW // 2 and steps[30] == FCW
    assert set(steps[1:29]) == {FCW // 2}


def test_sample_error_reaches_the_next_edge():
    ctl = ConstantController(DAC0, trim=8)
    run_loop(ctl, locked_plant(), 20, sample_errors={10: (1, 0)})
    r = [gray_to_bin(w[0]) for w in ctl.words]
    assert (r[11] - r[10]) % 64 == FCW // 2 + 1 and (r[12] - r[11]) % 64 == FCW // 2 - 1


def test_step_err_pct_is_the_largest_difference_over_the_step():
    m = np.array([-24.0, -24.0, -12.0, -3.0, 0.0])
    t = np.array([-24.0, -22.0, -14.0, -6.0, 0.5])
    assert figures.step_err_pct(m, t, -24.0) == pytest.approx(12.5)
    assert figures.step_err_pct(t, m, -24.0) == pytest.approx(12.5)
    assert figures.step_err_pct(m, t, 12.0) == pytest.approx(25.0)     # a factor of 2 shows
    for bad in ((m, t[:4], -24.0), (m, t, 0.0), (m, np.r_[t[:4], np.nan], -24.0),
                (m[:1], t[:1], -24.0), (m, None, -24.0)):
        with pytest.raises(ModelError):
            figures.step_err_pct(*bad)


def test_worst_channel_in_both_orders():
    assert figures.worst({32: 40.0, 40: 55.0}) == (40, 55.0)
    assert figures.worst({40: 55.0, 32: 40.0}) == (40, 55.0)
    assert figures.worst({32: 55.0, 40: 40.0}) == (32, 55.0)
    with pytest.raises(ModelError):
        figures.worst({})
    with pytest.raises(ModelError):
        figures.worst({32: float("nan"), 40: 1.0})


def test_garbled_runs_fail():
    plant = locked_plant()

    class NoTrim(ConstantController):
        def step(self, *words):
            o = super().step(*words)
            del o["trim"]
            return o

    with pytest.raises(ModelError):
        run_loop(NoTrim(DAC0), plant, 5)
    with pytest.raises(ModelError):
        run_loop(ConstantController(DAC0), locked_plant(), 5, dropped=[0])
    with pytest.raises(ModelError):
        run_loop(ConstantController(DAC0), locked_plant(), 5, dropped=[9])
    with pytest.raises(ModelError):
        run_loop(ConstantController(DAC0), locked_plant(), 5, ref_edges_s=[1e-8, 2e-8])
    with pytest.raises(ModelError):
        run_loop(ConstantController(DAC0), locked_plant(), 3, ref_edges_s=[1e-8, 3e-8, 2e-8])
    with pytest.raises(ModelError):
        run_loop(ConstantController(DAC0, trim=17), locked_plant(), 5)
    with pytest.raises(ModelError):                # latency past the next REF edge
        run_loop(ConstantController(DAC0 + 1), locked_plant(latency_s=12e-9), 5)
