"""The plant of the loop, one reference cycle at a time: DCO, counter and TDC.

The DCO's frequency is constant between the instants where the logic's outputs change it, so
its phase is integrated exactly, piecewise linear in time:
    phi(t) = phi(t_j) + f_j (t - t_j),   t_j <= t < t_{j+1}     (DCO cycles)
with t_j the instants at which band, code or trim last changed (each CKR edge plus the DAC's
latency) and f_j = f_dco(band_j, code_j) + the injected frequency offset. CKC = DCO/2, so its
phase is phi_c = phi / 2. Every breakpoint (t_j, phi(t_j)) is kept: the I output's edges, at
phi/2 = whole numbers (I is DCO/2 as CKC is), are read from them exactly.
"""
from dataclasses import dataclass

from model.dco import dco_frequency_hz
from model.inputs import ModelError, positive
from model.tdc import (ckr_count, code_edge_shifts, fine_code, gray, residue_tc, ta_gain,
                       tdc_offset_counts, timeout_counts)

RESET_BAND = 16       # reset values of the logic's outputs (architecture, "Logic": reset)
RESET_DAC = 512
RESET_TRIM = 16


@dataclass
class Words:
    """What the counter's output registers hold after one reference cycle, and its exact
    quantities: Gray words and ovf as the logic reads them; count n, residue r (Tc), fine
    code f and the DCO phase at REF (cycles) as the model knows them."""
    cnt_r_gray: int
    cnt_t_gray: int
    ovf: int
    count: int
    residue_tc: float
    fine_code: int
    phase_dco_cycles: float
    t_ckr_s: float


class Plant:
    """DCO (a fitted law), counter and TDC, stepped one reference edge at a time.

    law              DcoLaw (model.dco) for every band the run may visit
    fcw              DCO cycles a reference cycle, 32..40 (sets the time-out)
    gain16           TA crossing gain at trim 16 (the tdc bench's gain16_crossing)
    crossing_offset_s  comparator delay t_x after the stretched residue (the crossing line's
                     intercept, tdc bench)
    latency_s        from CKR to the DCO's new frequency (logic clock-to-out and DAC settling)
    ckr_delay_s      from the CKC edge that makes CKR to CKR itself (retimer clock-to-Q)
    band, dac, trim  settings before the logic's first output (the logic's reset values)
    phase_dco_cycles DCO phase at t = 0
    inl_counts       {code: shift of its lower edge in counts}, the measured transfer's
                     departure from the ideal quantizer (model.tdc.fine_code); None: ideal
    tdc              a model.tdc.MeasuredTdc (the transistor TDC's crossings, seam and CKR
                     delay, as the tdc bench's short method measured them): with it, the count,
                     residue, fine code, ovf and CKR's instant are its, and gain16,
                     crossing_offset_s, ckr_delay_s and inl_counts are not used
    """

    def __init__(self, law, fcw, gain16, crossing_offset_s, latency_s=0.0, ckr_delay_s=0.0,
                 band=RESET_BAND, dac=RESET_DAC, trim=RESET_TRIM, phase_dco_cycles=0.0,
                 inl_counts=None, tdc=None):
        if not (isinstance(fcw, int) and 32 <= fcw <= 40):
            raise ModelError(f"FCW {fcw!r}: a whole number 32..40 expected")
        self.law = law
        self.fcw = fcw
        self.gain16 = positive(gain16, "gain16")
        self.crossing_offset_s = float(crossing_offset_s)
        if latency_s < 0 or ckr_delay_s < 0:
            raise ModelError("latency_s and ckr_delay_s must be >= 0")
        self.latency_s = float(latency_s)
        self.ckr_delay_s = float(ckr_delay_s)
        self.timeout = timeout_counts(fcw)
        self.inl_counts = code_edge_shifts(inl_counts)
        self.tdc = tdc
        self.band, self.dac, self.trim = band, dac, trim
        self.gain = ta_gain(self.gain16, trim)
        self.offset_hz = 0.0
        self.f_hz = dco_frequency_hz(law, band, dac)
        self.t_bp_s = [0.0]                  # breakpoints of the piecewise-linear phase
        self.phase_bp = [float(phase_dco_cycles)]
        self.f_bp_hz = [self.f_hz]           # frequency from each breakpoint on

    def phase_at(self, t_s):
        """DCO phase (cycles) at t >= the last breakpoint: phi = phi_j + f_j (t - t_j)."""
        dt = t_s - self.t_bp_s[-1]
        if dt < 0:
            raise ModelError(f"phase asked at {t_s:.6g} s, before the last change of frequency "
                             f"at {self.t_bp_s[-1]:.6g} s (latency longer than a cycle?)")
        return self.phase_bp[-1] + self.f_hz * dt

    def sample(self, t_ref_s, cnt_r_error=0, cnt_t_error=0):
        """The counter and TDC at one REF edge: CKR's count n, residue r, fine code f, ovf,
        and the Gray words cnt_r = n, cnt_t = n + f (mod 64); a sample error adds whole counts
        to a word (a late freeze costs one count, design review DR4)."""
        phi = self.phase_at(t_ref_s)
        phi_c = phi / 2.0
        tc_s = 2.0 / self.f_hz
        if self.tdc is not None:
            n, r = self.tdc.count_residue(phi_c, tc_s)
            f, ovf = self.tdc.code(r, tc_s, self.trim, self.timeout)
            t_ckr = t_ref_s + r * tc_s + self.tdc.ckr_delay_s(r, tc_s)
            return Words(gray(n + cnt_r_error), gray(n + f + cnt_t_error), ovf, n, r, f, phi,
                         t_ckr)
        n = ckr_count(phi_c)
        r = residue_tc(phi_c)
        f, ovf = fine_code(r, self.gain, tdc_offset_counts(self.crossing_offset_s, tc_s),
                           self.timeout, self.inl_counts)
        t_ckr = t_ref_s + r * tc_s + self.ckr_delay_s
        return Words(gray(n + cnt_r_error), gray(n + f + cnt_t_error), ovf, n, r, f, phi, t_ckr)

    def retune(self, t_s, band, dac, trim, offset_hz=0.0):
        """New settings from t on (band, DAC code, trim units, injected frequency offset):
        a breakpoint of the phase, f = f_dco(band, code) + offset from t on."""
        if (band, dac, trim, offset_hz) == (self.band, self.dac, self.trim, self.offset_hz):
            return
        phi = self.phase_at(t_s)
        if trim != self.trim:
            self.gain = ta_gain(self.gain16, trim)
        self.band, self.dac, self.trim, self.offset_hz = band, dac, trim, offset_hz
        self.f_hz = dco_frequency_hz(self.law, band, dac) + offset_hz
        if not self.f_hz > 0:
            raise ModelError(f"DCO frequency {self.f_hz:.6g} Hz at band {band}, code {dac}")
        self.t_bp_s.append(t_s)
        self.phase_bp.append(phi)
        self.f_bp_hz.append(self.f_hz)
