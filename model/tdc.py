"""The counter and the time-amplifier TDC, one reference cycle (architecture, "One reference
cycle of the TDC"; the technique of "A 7.6-GHz fractional-N counter-assisted digital PLL with a
time-amplifier-based TDC", section II.2).

CKC = DCO/2 counts; the retimer makes CKR on the first CKC edge after REF. With phi_c the CKC
phase in cycles (CKC edge n at phi_c = n):
    count of the CKC edge that makes CKR   n = ceil(phi_c(t_REF))
    residue (REF to that edge, in Tc)      r = n - phi_c(t_REF),  0 <= r < 1
The TA stretches r Tc by G; the comparator fires t_x after that and CKT comes two CKC edges
later, so the fine code counts CKC edges from CKR to CKT:
    f = floor(G r + t_x / Tc + 2)
A 6-bit counter reads cnt_r = n mod 64 and cnt_t = n + f mod 64, both as Gray words.
"""
import bisect
import math

from model.inputs import ModelError

COUNT_MOD = 64           # 6-bit counter
RETIMER_EDGES = 2        # CMP is retimed by two CKC stages into CKT
TRIM_UNITS = 16          # 16-unit thermometer on I_A
TRIM_BASE_UNITS = 24     # I_A = 24 + n units (ta block)


def ckr_count(phase_ckc_cycles):
    """Count of the CKC edge that makes CKR: n = ceil(phi_c(t_REF))."""
    return math.ceil(phase_ckc_cycles)


def residue_tc(phase_ckc_cycles):
    """Residue from REF to the CKC edge that makes CKR, in Tc: r = ceil(phi_c) - phi_c."""
    return math.ceil(phase_ckc_cycles) - phase_ckc_cycles


def ta_gain(gain16, trim_n):
    """TA gain at trim n (n of the 16 units on): the trim acts on I_A = 24 + n units, so

        G(n) = G16 (24 + n) / 40,   G16 the crossing gain measured at trim 16."""
    if not (isinstance(trim_n, int) or float(trim_n).is_integer()) or not 0 <= trim_n <= 16:
        raise ModelError(f"trim {trim_n!r}: the number of trim units on, 0..{TRIM_UNITS}")
    return gain16 * (TRIM_BASE_UNITS + trim_n) / (TRIM_BASE_UNITS + TRIM_UNITS)


def timeout_counts(fcw):
    """Counts from CKR to the TA's time-out: floor(FCW/2) - 4 (design review DR1)."""
    return fcw // 2 - 4


def tdc_offset_counts(crossing_offset_s, tc_s):
    """Fixed part of the fine code in counts: the comparator's delay t_x after the stretched
    residue, and the retimer's two edges: phi_0 = t_x / Tc + 2."""
    return crossing_offset_s / tc_s + RETIMER_EDGES


def crossing_offset_from_f0_s(f0, tc_s):
    """Comparator delay t_x read from the lowest fine code f0 alone (when the crossing line's
    intercept is not measured): f0 = floor(t_x / Tc + 2), taken mid-bin,
        t_x = (f0 - 2 + 1/2) Tc."""
    return (f0 - RETIMER_EDGES + 0.5) * tc_s


def fine_code(residue, gain, offset_counts, timeout, inl_counts=None):
    """Fine code and time-out flag (f, ovf) of one cycle:

        x = G r + phi_0;  f_x = the number of code edges k + d_k at or below x
        ovf = (f_x >= time-out);  f = time-out if ovf else f_x

    with d_k the measured shift of code k's lower edge (counts, |d_k| < 1; none: f_x =
    floor(x), the ideal quantizer). CKT that would come at or after the time-out count is
    forced there and ovf is set (the budget keeps the top code a count below it,
    architecture "One reference cycle")."""
    x = gain * residue + offset_counts
    f_x = math.floor(x)
    if inl_counts:
        if x < f_x + inl_counts.get(f_x, 0.0):
            f_x -= 1
        elif x >= f_x + 1 + inl_counts.get(f_x + 1, 0.0):
            f_x += 1
    if f_x >= timeout:
        return timeout, 1
    return f_x, 0


def code_edge_shifts(inl_counts):
    """Check a table {code: d_k} of code-edge shifts: whole codes, |d_k| < 1 count, and the
    edges in order (k + d_k < k + 1 + d_{k+1}, a monotonic TDC); returns it as floats."""
    if inl_counts is None:
        return None
    try:
        table = {int(k): float(v) for k, v in dict(inl_counts).items()}
    except (TypeError, ValueError) as exc:
        raise ModelError(f"code-edge shifts: a table of code -> counts expected ({exc})") from exc
    if any(not math.isfinite(v) or abs(v) >= 1 for v in table.values()):
        raise ModelError("code-edge shifts: each must be a number within +-1 count")
    for k, v in table.items():
        if k + 1 + table.get(k + 1, 0.0) <= k + v:
            raise ModelError(f"code-edge shifts: the edges of codes {k} and {k + 1} cross")
    return table


def gray(count):
    """Gray word of a count mod 64: g = b xor (b >> 1)."""
    b = count % COUNT_MOD
    return b ^ (b >> 1)


def gray_to_bin(g):
    """Count of a 6-bit Gray word: b_i = g_5 xor ... xor g_i."""
    if not (isinstance(g, int) and 0 <= g < COUNT_MOD):
        raise ModelError(f"Gray word {g!r}: a 6-bit whole number expected")
    b = g
    for s in (1, 2, 4):
        b ^= b >> s
    return b


# ---------------------------------------------------------------- the measured transistor TDC

RETIME_MEASURED = 1.5    # the transistor counter takes CMP on a falling, then a rising CKC edge
FLOOR_TC = 0.25          # the comparator's floor: at slow the smallest residues cross together
                         # up to about 0.2 Tc above the seam (failure note on the trim rule on
                         # the measured TDC), so the gain is read from 0.25 Tc above it


def _line_fit(points, what):
    """(intercept, slope) of the least-squares line through (x, y) points."""
    if len(points) < 2:
        raise ModelError(f"measured TDC: two points of {what} needed")
    mx = sum(a for a, _ in points) / len(points)
    my = sum(b for _, b in points) / len(points)
    sxx = sum((a - mx) ** 2 for a, _ in points)
    if sxx <= 0:
        raise ModelError(f"measured TDC: {what} do not spread")
    slope = sum((a - mx) * (b - my) for a, b in points) / sxx
    return my - slope * mx, slope


class MeasuredTdc:
    """The transistor TDC as the tdc bench's short method measures it at one counter clock
    (benches/tdc.py, measure_tdc): each deck's residue r_k (Tc), crossing time t_k after the
    CKC edge E0 that made CKR, and CKR's delay after E0; the quantizer beta; the seam s (the
    least residue the retimer takes; residues lie in [s, s + 1)).

    The TA stretches a time, so the curve is kept against the residue as a time, tau = r Tc:
        count and residue    n = ceil(phi_c + s_t / Tc),  r = n - phi_c,  s_t = s Tc_meas
        crossing             t(tau): straight between the measured points (sorted by tau),
                             on the end segments' slopes beyond them; where the transistors'
                             crossing falls (at the seam) so does t
        another trim m       t_m = t_n + w ((u + v t_n) - t_n),  w = (m - n) / (16 - n),
                             with t16 = u + v t_n fitted at the trim-16 residues (G is
                             proportional to I_A = 24 + m units, so the curve moves linearly
                             with the trim; the tdc bench's rule replay does the same)
        fine code, ovf       ovf = (t / Tc + 1.5 > time-out): f = time-out, else
                             f = floor(t / Tc - beta)
        CKR                  E0 + d(tau), d interpolated on the measured delays (CKR comes late
                             where REF sits at the seam)
    """

    def __init__(self, fit):
        try:
            self.f_mhz = float(fit["f_mhz"])
            self.trim = int(fit["trim"])
            rows = [tuple(float(x) for x in row[:5]) for row in fit["rows"]]
            self.beta = float(fit["beta"])
            seam = float(fit["seam"])
        except (KeyError, TypeError, ValueError) as exc:
            raise ModelError(f"measured TDC: a fit of the tdc bench's short method expected "
                             f"({exc})") from exc
        self.tc_meas_s = 1e-6 / self.f_mhz
        if not 0 <= self.trim <= TRIM_UNITS:
            raise ModelError(f"measured TDC: trim {self.trim} outside 0..{TRIM_UNITS}")
        rows.sort()
        self.tau_all = [r * self.tc_meas_s for r, *_ in rows]
        self.ckr_all = [row[4] for row in rows]
        cross = [(r * self.tc_meas_s, t) for r, _f, ovf, t, _d in rows if not ovf]
        if len(cross) < 3 or any(not math.isfinite(t) for _, t in cross):
            raise ModelError("measured TDC: three crossings without ovf needed")
        self.tau = [a for a, _ in cross]
        self.t = [b for _, b in cross]
        if any(b <= a for a, b in zip(self.tau, self.tau[1:])):
            raise ModelError("measured TDC: two crossings at one residue")
        self.seam_s = seam * self.tc_meas_s
        self.u, self.v = 0.0, 1.0
        rows16 = fit.get("rows16")
        self.has16 = rows16 is not None and self.trim != TRIM_UNITS
        if self.has16:
            pts = [(float(r) * self.tc_meas_s, float(t)) for r, _f, ovf, t, *_ in rows16
                   if not ovf and math.isfinite(float(t))]
            if len(pts) < 2:
                raise ModelError("measured TDC: two trim-16 crossings needed")
            self.u, self.v = _line_fit([(self._line(a), b) for a, b in pts],
                                       "the trim-16 crossings")

    @staticmethod
    def _interp(x, xs, ys):
        """ys at x, straight between the points and on the end segments' slopes beyond."""
        i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
        return ys[i] + (x - xs[i]) * (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])

    def _line(self, tau_s):
        return self._interp(tau_s, self.tau, self.t)

    def crossing_s(self, tau_s, trim):
        """Crossing time after E0 of a residue of tau_s seconds at trim (0..16)."""
        t = self._line(tau_s)
        if trim == self.trim:
            return t
        if not self.has16:
            raise ModelError(f"measured TDC: trim {trim} asked of a fit at trim {self.trim} alone")
        w = (trim - self.trim) / (TRIM_UNITS - self.trim)
        return t + w * (self.u + (self.v - 1) * t)

    def count_residue(self, phase_ckc_cycles, tc_s):
        """(n, r): the count of the CKC edge that makes CKR and the residue, r in [s, s + 1)."""
        n = math.ceil(phase_ckc_cycles + self.seam_s / tc_s)
        return n, n - phase_ckc_cycles

    def code(self, residue, tc_s, trim, timeout):
        """(f, ovf) of a residue (in Tc at this Tc)."""
        t = self.crossing_s(residue * tc_s, trim)
        if t / tc_s + RETIME_MEASURED > timeout:
            return timeout, 1
        return math.floor(t / tc_s - self.beta), 0

    def ckr_delay_s(self, residue, tc_s):
        """CKR's delay after its CKC edge at a residue (in Tc at this Tc)."""
        if len(self.tau_all) < 2:
            return self.ckr_all[0]
        x = residue * tc_s
        return self._interp(min(max(x, self.tau_all[0]), self.tau_all[-1]), self.tau_all,
                            self.ckr_all)

    def gain(self, trim):
        """Crossing gain dt/dtau at trim: the least-squares slope of the crossings above the
        seam's floor (residues FLOOR_TC or more above the seam)."""
        pts = [(a, self.crossing_s(a, trim)) for a in self.tau
               if a >= self.seam_s + FLOOR_TC * self.tc_meas_s]
        return _line_fit(pts, "the crossings above the seam's floor")[1]

    def lsb_s(self, trim, tc_s):
        """A code's width as a residue time at trim and Tc: Tc / G."""
        return tc_s / self.gain(trim)
