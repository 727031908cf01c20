"""The DCO's frequency law f_dco(band, code) and its gain K_D, fitted to measured points.

The architecture ("Loop and budgets") asks for the loop to be designed from the measured
oscillator gain, never from a hand estimate, so the law is a fit to (band, code, f) points from
the dco bench near each channel, each band on its own:

    f_dco(b, c) = sum_{j=0..m_b} a_{b,j} x(c)^j

with x(c) = c (a law in the DAC code) or x(c) the DAC's measured output at code c (its code
table: the tail current of every code from a DC sweep, or the DCO frequency of every code at
one band), so that a DAC's own steps, wrong or right, reach the loop. m_b is the order asked
for (1 linear, 2 quadratic), lower where a band has fewer distinct codes measured. The law is
kept as a table of every code 0..1023 of each fitted band: the loop reads it per cycle.
"""
from dataclasses import dataclass, field

import numpy as np

from model.inputs import ModelError, finite_array, same_length, whole_numbers

CODES = 1024          # dac[9:0]
BANDS = 32            # band[4:0]
KD_SPAN_CODES = 64    # K_D from codes c - 64 and c + 64: the loop's mean gain about its code;
                      # a law in the DAC's table follows its steps, and over a few codes a
                      # non-monotonic step would read a K_D of the wrong sign


@dataclass
class DcoLaw:
    """A fitted law: for each fitted band, f_dco of every code (Hz), the polynomial's order."""
    freq_hz: dict = field(default_factory=dict)     # band -> array of CODES frequencies
    order: dict = field(default_factory=dict)       # band -> order of its fitted polynomial
    coef: dict = field(default_factory=dict)        # band -> a_{b,0..m} on the scaled abscissa

    def bands(self):
        return sorted(self.freq_hz)


def _code_abscissa(code_table):
    """x(c) for every code: the code itself (None) or the DAC's measured code table."""
    if code_table is None:
        return np.arange(CODES, dtype=float)
    x = finite_array(code_table, "DAC code table", least=CODES)
    if x.size != CODES:
        raise ModelError(f"DAC code table: {x.size} entries, one for each of the {CODES} codes "
                         f"needed")
    if np.ptp(x) <= 0:
        raise ModelError("DAC code table: every code gives the same value")
    return x


def _fit(x_of_code, band, code, f_hz, order):
    """Least-squares polynomial in x(c), one a band: a_{b,j} minimise
    sum_i (f_i - sum_j a_{b,j} x(c_i)^j)^2 over the band's points i."""
    if order not in (1, 2):
        raise ModelError(f"DCO law: order {order!r}, 1 (linear) or 2 (quadratic) expected")
    b = whole_numbers(band, "band", 0, BANDS - 1)
    c = whole_numbers(code, "code", 0, CODES - 1)
    f = finite_array(f_hz, "f_hz")
    same_length("DCO points (band, code, f_hz)", b, c, f)
    if np.any(f <= 0):
        raise ModelError("f_hz: a measured frequency is not positive")
    # The abscissa is scaled to -1..1 over the whole code table, so a quadratic in a current of
    # tens of microamps is as well conditioned as one in the code.
    lo, hi = float(np.min(x_of_code)), float(np.max(x_of_code))
    u_of_code = (2 * x_of_code - (lo + hi)) / (hi - lo)
    law = DcoLaw()
    for bb in np.unique(b):
        sel = b == bb
        n_codes = np.unique(c[sel]).size
        if n_codes < 2:
            raise ModelError(f"band {bb}: {n_codes} distinct code measured, at least 2 needed "
                             f"for a law")
        m = min(order, n_codes - 1)
        a = np.polynomial.polynomial.polyfit(u_of_code[c[sel]], f[sel], m)
        law.freq_hz[int(bb)] = np.polynomial.polynomial.polyval(u_of_code, a)
        law.order[int(bb)] = m
        law.coef[int(bb)] = a
        if np.any(law.freq_hz[int(bb)] <= 0):
            raise ModelError(f"band {bb}: the fitted law goes to or below 0 Hz within the codes")
    return law


def dco_law_fit(band, code, f_hz, order=1):
    """Per-band law in the DAC code, fitted to measured points (arrays of equal length):

        f_dco(b, c) = sum_{j=0..m_b} a_{b,j} c^j,   m_b = min(order, distinct codes of b - 1)

    order 1 (linear) or 2 (quadratic); each band needs at least two distinct codes."""
    return _fit(_code_abscissa(None), band, code, f_hz, order)


def dco_law_from_code_table(code_table, band, code, f_hz, order=1):
    """Per-band law in the DAC's measured output x(c) (its code table, one value a code 0..1023:
    the tail current in A from a DC sweep, or the DCO frequency in Hz at one band), fitted to
    measured (band, code, f) points:

        f_dco(b, c) = sum_{j=0..m_b} a_{b,j} x(c)^j

    A step of the DAC (a missing unit, a swapped bit) moves f_dco at the codes where it is."""
    return _fit(_code_abscissa(code_table), band, code, f_hz, order)


def dco_frequency_hz(law, band, code):
    """f_dco(b, c) from the law's table; a fractional code (an ideal DAC of a test) is taken on
    the straight line between its two neighbouring codes."""
    table = law.freq_hz.get(int(band))
    if table is None:
        raise ModelError(f"band {band}: no law fitted (bands {law.bands()})")
    if not 0 <= code <= CODES - 1:
        raise ModelError(f"code {code!r} outside 0..{CODES - 1}")
    c0 = int(code)
    if c0 == code:
        return float(table[c0])
    return float(table[c0] + (code - c0) * (table[c0 + 1] - table[c0]))


def kd_hz_per_lsb(law, band, code, span_codes=KD_SPAN_CODES):
    """DCO gain at (b, c), the law's slope between codes c - s and c + s (cut at the ends):

        K_D = (f_dco(b, c + s) - f_dco(b, c - s)) / (2 s)      Hz a DAC code"""
    lo, hi = max(0, int(code) - span_codes), min(CODES - 1, int(code) + span_codes)
    return (dco_frequency_hz(law, band, hi) - dco_frequency_hz(law, band, lo)) / (hi - lo)
