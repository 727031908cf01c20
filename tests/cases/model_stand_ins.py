"""Stand-ins for the logic, with the interface of its reference, and a DCO law, for the model's
tests: a plain PI controller, a controller that holds one code, one that alternates between two
codes, and a linear law f = f_a + K_D c.

PIController is not the logic: no sequencer, no sample window, no clamp. It decodes the Gray
words as the logic does (architecture, "Logic": theta = 8 cnt_r - (f - f0),
e = wrap512(ref - theta)), advances its reference by 4 FCW LSB a cycle from the first sample,
and drives
    dac = dac0 + Kp e + I,   I += Ki e
with the gains in DAC codes per LSB. `integer_dac` rounds the code, as a DAC does; without it
the code stays fractional (an ideal DAC, for closed-form tests). `mid_rise` adds half an LSB to
e. Lock: |e| <= 2 LSB for 64 cycles in a row.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
import numpy as np  # noqa: E402

from model.dco import dco_law_fit  # noqa: E402
from model.tdc import gray_to_bin  # noqa: E402


def linear_law(f_at_0_hz, kd_hz_per_lsb, bands=(16,)):
    """A DCO law f = f_a + K_D c in the given bands, fitted to three exact points a band."""
    codes = np.array([0, 512, 1023] * len(bands))
    band = np.repeat(bands, 3)
    return dco_law_fit(band, codes, f_at_0_hz + kd_hz_per_lsb * codes)


class PIController:
    def __init__(self, fcw, kp, ki, f0, dac0=512.0, band=16, trim=12, integer_dac=True,
                 mid_rise=False):
        self.fcw, self.kp, self.ki, self.f0 = fcw, kp, ki, f0
        self.dac0, self.band, self.trim = dac0, band, trim
        self.integer_dac, self.mid_rise = integer_dac, mid_rise
        self.reset()

    def reset(self):
        self.ref = None
        self.integ = 0.0
        self.dac = self.dac0
        self.in_lock = 0

    def step(self, cnt_r_gray, cnt_t_gray, ovf):
        r = gray_to_bin(cnt_r_gray)
        t = gray_to_bin(cnt_t_gray)
        f = (t - r) % 64
        theta = 8 * r - (f - self.f0)
        if self.ref is None:
            self.ref = theta
            e = 0.0
        else:
            self.ref += 4 * self.fcw
            e = float(((self.ref - theta + 256) % 512) - 256) + (0.5 if self.mid_rise else 0.0)
            self.integ += self.ki * e
            dac = self.dac0 + self.kp * e + self.integ
            self.dac = min(1023.0, max(0.0, round(dac) if self.integer_dac else dac))
        self.in_lock = self.in_lock + 1 if abs(e) <= 2 else 0
        return {"band": self.band, "dac": self.dac, "trim": self.trim,
                "lock": int(self.in_lock >= 64), "e": e, "valid": 1, "state": "LOCKED"}


class ConstantController:
    """Holds one band, code and trim; lock set from edge `lock_at` on; counts its steps."""

    def __init__(self, dac, band=16, trim=16, lock_at=0):
        self.dac, self.band, self.trim, self.lock_at = dac, band, trim, lock_at
        self.reset()

    def reset(self):
        self.edges = 0
        self.words = []

    def step(self, cnt_r_gray, cnt_t_gray, ovf):
        self.words.append((cnt_r_gray, cnt_t_gray, ovf))
        self.edges += 1
        return {"band": self.band, "dac": self.dac, "trim": self.trim,
                "lock": int(self.edges > self.lock_at)}


class AlternatingController(ConstantController):
    """Code dac + d and dac - d on alternate edges: a limit cycle of two reference periods."""

    def __init__(self, dac, d, **kw):
        self.d = d
        super().__init__(dac, **kw)

    def step(self, cnt_r_gray, cnt_t_gray, ovf):
        o = super().step(cnt_r_gray, cnt_t_gray, ovf)
        o["dac"] = self.dac + (self.d if self.edges % 2 else -self.d)
        return o
