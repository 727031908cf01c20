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
