"""Bit-exact reference of the loop's logic (rtl/skaqpll_logic.sv) on CKR, in plain integers.

One call of Controller.step() is one rising CKR edge; reset() is RSTN asserted (the two
release flops then count the next two edges, as in the logic). The configuration is the
logic's static pins, sampled at reset release:

    Controller(dict(fcw=40, kp=9, ki=4, force_band=0, skip_search=0, force_trim=0,
                    force_dac=0, band_cfg=16, trim_cfg=16, dac_cfg=512, f0_cfg=3))

step(cnt_r_gray, cnt_t_gray, ovf) takes the counter's words of the previous cycle (as the logic
uses them at this edge) and returns the registered outputs after the edge: band, dac, tr, trim,
f0, lock, lol, cal_fail, band_err, state, e (half LSB), valid. The watchdogs (clocked by REF and
by the counter's MSB) act only when CKR stops, which a model stepped on CKR edges cannot show:
here REF and the counter run, and neither fires.

Units: phases in LSB = Tc/8 (the accumulator in half LSB), the integrator in 1/64 DAC code.
Sequencer states as in the logic: 0 BAND, 1 ACQUIRE at trim 16, 2 TRIM, 3 ACQUIRE, 4 LOCKED.
"""

BAND, ACQ_FULL, TRIM, ACQUIRE, LOCKED = range(5)
STATE_NAMES = ("BAND", "ACQUIRE_FULL", "TRIM", "ACQUIRE", "LOCKED")
SAR_BAND0 = 7            # the sixth band-search step, at band 0
I_FRAC = 6               # integrator fractional bits
I_MAX = 1023 << I_FRAC
I_MID = 512 << I_FRAC
WALK_SKIP = 16           # end-bin walk: edges left to settle on its ramp
WALK_EDGES = 144         # ... and the edge at which it decides (128 samples counted)

DEFAULT_CONFIG = dict(fcw=40, kp=9, ki=4, force_band=0, skip_search=0, force_trim=0,
                      force_dac=0, band_cfg=16, trim_cfg=16, dac_cfg=512, f0_cfg=3)


def gray_to_bin(g):
    """b_i = g_5 xor ... xor g_i: the 6-bit Gray word g as a binary count."""
    b = 0
    for s in range(6):
        b ^= g >> s
    return b & 63


def thermo(n):
    """Thermometer trim: n ones from bit 0 up (16 bits)."""
    return (1 << min(n, 16)) - 1


def signed(x, bits):
    """x mod 2^bits read as two's complement."""
    x &= (1 << bits) - 1
    return x - (1 << bits) if x >> (bits - 1) else x


def fine_code(r, t, ovf, f0):
    """f = t - r (mod 64), CKC edges from CKR to CKT; on ovf one code beyond the top, f0 + 8."""
    return (f0 + 8) & 63 if ovf else (t - r) & 63


def fine_ok(f, f0, untrimmed=False):
    """The fine-code window: f in [f0 - 1, f0 + 9], (f - f0 + 1) mod 64 <= 10, once trimmed or
    with the trim forced; before trim, at trim 16, whose gain may reach 13.3 codes where trim
    can still bring it to 8 (0.6 G16 <= 8), f in [f0 - 1, f0 + 13]."""
    return ((f - f0 + 1) & 63) <= (14 if untrimmed else 10)


def step_ok(step, fcw):
    """The count step is FCW/2 +- 2 counts: |2 step - FCW| <= 4."""
    return fcw - 4 <= 2 * step <= fcw + 4


def dropped_ref(step, fcw):
    """A count step of FCW +- 2: two reference periods, one REF pulse dropped (R8)."""
    return 2 * fcw - 4 <= 2 * step <= 2 * fcw + 4


def theta_lsb(r, df):
    """DCO phase at the reference edge, theta = 8 r - (f - f0), mod 512 LSB."""
    return (8 * r - df) & 511


def seed_lsb(fcw, shift=0):
    """Accumulator low bits: 4 LSB at even FCW; 2 - s at odd (R7), where the end-bin walk's
    shift s (-1, 0, +1 code) moves the two locked phases, which sit on the code edges of
    f - f0 = 2 + s and 6 + s, to the pair that lies nearest 2 and 6 LSB of true phase."""
    return (2 - shift) & 7 if fcw & 1 else 4


def walk_shift(n_low, n_high, n_all):
    """The odd channel's seed shift from the end-bin walk (R7). Over a walk that covers whole
    counter periods evenly, n_low samples read f - f0 <= 1 and n_high read f - f0 >= 6 of n_all,
    so the code edges of the locked phases (f - f0 = 2 and 6) lie u_2 = 8 n_low / n_all LSB
    after one CKC edge and 8 - u_6 = 8 n_high / n_all LSB before the next. A shift of one code
    moves both by 8/G ~ 1 LSB; it is taken where the two distances differ by more than that:
        s = +1 if 8 (n_high - n_low) > n_all,  -1 if 8 (n_low - n_high) > n_all,  else 0."""
    if 8 * (n_high - n_low) > n_all:
        return 1
    if 8 * (n_low - n_high) > n_all:
        return -1
    return 0


def phase_error_half_lsb(ref2, theta):
    """e = wrap512(ref - theta) + 1/2 LSB (mid-rise), in half LSB, clamped to +-16 LSB."""
    d2 = signed(ref2 - 2 * theta, 10)
    return max(-32, min(32, d2 + 1))


def reseed_half_lsb(ref2_next, theta):
    """ref moved by whole counts to within -4..+3.5 LSB of theta, low bits kept (R8):
    ref - 8 k with k = round((ref - theta) / 8)."""
    d2 = signed(ref2_next - 2 * theta, 10)
    k = (d2 + 8) >> 4
    return (ref2_next - 16 * k) & 1023


def abs_ge(x, bound):
    """|x| >= bound."""
    return x >= bound or x <= -bound


def pi_filter(integ, e, kp, ki):
    """PI filter in 1/64 code: P = 32 kp e, I += 2 ki e, with anti-windup (no integration into
    a rail the output sits on, I within 0..1023 codes); dac = clamp(floor(P + I), 0, 1023).
    Returns (I, dac, frozen)."""
    p64 = 32 * kp * e
    sum_old = p64 + integ
    freeze = (e > 0 and sum_old >= I_MAX) or (e < 0 and sum_old < (1 << I_FRAC))
    i_new = integ if freeze else max(0, min(I_MAX, integ + 2 * ki * e))
    dac = max(0, min(1023, (p64 + i_new) >> I_FRAC))
    return i_new, dac, freeze


def gain_estimate(hist, h_ovf):
    """TA gain in codes a counter period from one trim step's histogram (DR2):
    G_est = (max - min - 1) + (h_min + h_max) / h_interior = M N / H. ovf is a bin beyond the
    top real code. Returns (has_code, min_code, fits = G_est <= 8 + 1/8, low = G_est < 8)."""
    codes = [i for i in range(16) if hist[i]]
    if not codes:
        return False, 0, False, False
    lo, hi = codes[0], codes[-1]
    n_all = sum(hist) + h_ovf
    if h_ovf:
        m, h_top = hi - lo, h_ovf
    else:
        m, h_top = hi - lo - 1, hist[hi]
    h_int = n_all - hist[lo] - h_top
    if m <= 0:
        return True, lo, True, True
    if h_int <= 0:
        return True, lo, False, False
    return True, lo, 8 * m * n_all <= 65 * h_int, m * n_all < 8 * h_int


class Controller:
    """The logic's registers on CKR, stepped one edge a call (see the module docstring)."""

    def __init__(self, config=None):
        self.config = dict(DEFAULT_CONFIG)
        if config:
            unknown = set(config) - set(DEFAULT_CONFIG)
            if unknown:
                raise ValueError(f"unknown configuration {sorted(unknown)}")
            self.config.update(config)
        self.reset()

    def reset(self):
        """RSTN asserted: every register at its reset value."""
        self.q1 = self.q2 = 0
        self.fcw, self.f0, self.kp, self.ki = 40, 0, 9, 4
        self.fband = self.ftrim = 0
        self.preset = 512
        self.state, self.band, self.trim, self.tr = BAND, 16, 16, 0xFFFF
        self.r_prev, self.ref2, self.primed = 0, 0, 0
        self.integ, self.dac, self.e, self.valid = I_MID, 512, 0, 0
        self.cyc, self.sar, self.csum, self.best_err, self.best_band = 0, 4, 0, 1023, 16
        self.lock_cnt = self.bad_cnt = self.held_cnt = self.rail_cnt = 0
        self.d2_prev, self.slipped, self.slip_dir = 0, 0, 0
        self.lock = self.cal_fail = self.band_err = self.trimmed = 0
        self.lol = 0
        self.hist, self.h_ovf = [0] * 16, 0
        self.walk, self.w_low, self.w_high, self.w_all, self.shift = 0, 0, 0, 0, 0
        return self.outputs()

    def outputs(self):
        """The logic's registered outputs as they stand (tr as a 16-bit integer, e in half LSB)."""
        return dict(band=self.band, dac=self.dac, tr=self.tr, trim=self.trim, f0=self.f0,
                    lock=self.lock, lol=self.lol, cal_fail=self.cal_fail,
                    band_err=self.band_err, state=self.state, e=self.e, valid=self.valid)

    def _band_search_start(self):
        """Band search from its start: band 16, dac 512, the accumulator to be seeded again."""
        self.state, self.band, self.sar, self.cyc, self.csum = BAND, 16, 4, 0, 0
        self.best_err = 1023
        self.integ, self.dac, self.primed = I_MID, 512, 0
        self.walk = 0

    def step(self, cnt_r_gray, cnt_t_gray, ovf):
        """One rising CKR edge with the previous cycle's counter words; returns outputs().
        Every quantity on the right is the register's value before the edge (the copy q)."""
        c, q = self.config, dict(self.__dict__)
        r, t = gray_to_bin(cnt_r_gray), gray_to_bin(cnt_t_gray)
        ovf = 1 if ovf else 0
        run, release = q["q2"], q["q1"] and not q["q2"]
        f_raw = (t - r) & 63
        f = fine_code(r, t, ovf, q["f0"])
        df = signed(f - q["f0"], 6)
        f_ok = fine_ok(f, q["f0"], not (q["trimmed"] or q["ftrim"]))
        step = (r - q["r_prev"]) & 63
        s_ok = step_ok(step, q["fcw"])
        sample_ok = f_ok and s_ok
        theta = theta_lsb(r, df)
        # TRIM ramps the reference 1/2 LSB a cycle; the end-bin walk 5/8 (1/2 LSB more every
        # fourth cycle), so that its samples fall on an eighth-LSB grid of residues
        carry = 1 if q["walk"] and q["cyc"] & 3 == 3 else 0
        ref2_next = (q["ref2"] + 8 * q["fcw"] + (1 if q["state"] == TRIM else 0) + carry) & 1023
        e = phase_error_half_lsb(ref2_next, theta)
        i_new, dac_new, freeze = pi_filter(q["integ"], e, q["kp"], q["ki"])
        used = bool(q["primed"]) and sample_ok
        good = used and -4 <= e <= 4
        bad = used and (e > 16 or e < -16)
        held_run = (not sample_ok) and q["held_cnt"] == 15
        rail_now = used and (freeze or i_new in (0, I_MAX))
        rail_run = rail_now and q["rail_cnt"] == 63
        d2 = signed(ref2_next - 2 * theta, 10)
        slip = (used and (q["d2_prev"] < 0) != (d2 < 0) and abs_ge(q["d2_prev"], 256)
                and abs_ge(d2, 256))
        slip_dir = 0 if q["d2_prev"] < 0 else 1
        slip_run = slip and q["slipped"] and q["slip_dir"] == slip_dir
        reach_lost = rail_run or slip_run
        lol_set = False
        self.valid = 0

        if release:
            self.fcw, self.kp, self.ki, self.f0 = c["fcw"], c["kp"], c["ki"], c["f0_cfg"]
            self.fband, self.ftrim = c["force_band"], c["force_trim"]
            self.preset = c["dac_cfg"] if c["force_dac"] else 512
            skip = c["force_band"] or c["skip_search"]
            self.band = c["band_cfg"] if skip else 16
            self.trim = min(c["trim_cfg"], 16) if c["force_trim"] else 16
            self.tr = thermo(self.trim)
            if skip:
                self.state = ACQUIRE if c["force_trim"] else ACQ_FULL
                self.integ, self.dac = self.preset << I_FRAC, self.preset
            else:
                self._band_search_start()
        elif run and q["state"] == BAND:
            if q["cyc"] != 17:
                self.cyc = q["cyc"] + 1
                if q["cyc"] >= 2:
                    self.csum = q["csum"] + step
            else:
                n_meas = q["csum"] + step
                target = 8 * q["fcw"]
                err = abs(n_meas - target)
                better = err < q["best_err"]
                sar, band = q["sar"], q["band"]
                keep = band & ~(1 << sar) if n_meas > target else band
                self.cyc = self.csum = 0
                if better:
                    self.best_err, self.best_band = err, band
                if sar not in (SAR_BAND0, 0):
                    self.band, self.sar = keep | (1 << (sar - 1)), sar - 1
                elif sar == 0 and keep == 0:
                    self.band, self.sar = 0, SAR_BAND0      # every step too fast: band 0 too
                else:
                    self.band = band if better else q["best_band"]
                    self.state = ACQUIRE if (q["trimmed"] or q["ftrim"]) else ACQ_FULL
                    self.integ, self.dac, self.primed = q["preset"] << I_FRAC, q["preset"], 0
                    self.lock_cnt = self.bad_cnt = self.held_cnt = self.rail_cnt = 0
                    self.slipped = 0
        elif run:
            if not q["primed"]:
                if sample_ok:
                    self.ref2 = ((theta >> 3) << 4) | (seed_lsb(q["fcw"], q["shift"]) << 1)
                    self.primed = 1
                    self.d2_prev = 0
            else:
                self.ref2 = (reseed_half_lsb(ref2_next, theta)
                             if dropped_ref(step, q["fcw"]) and f_ok else ref2_next)
                self.e = e
                if sample_ok:
                    self.valid, self.integ, self.dac = 1, i_new, dac_new
            self.lock_cnt = min(q["lock_cnt"] + 1, 63) if good else 0
            if used:
                self.bad_cnt = min(q["bad_cnt"] + 1, 3) if bad else 0
                self.rail_cnt = (q["rail_cnt"] + 1) & 63 if rail_now else 0
                self.d2_prev = d2
            if slip:
                self.slipped, self.slip_dir = int(not slip_run), slip_dir
            if q["lock"]:
                self.slipped = 0
            self.held_cnt = 0 if sample_ok else (q["held_cnt"] + 1) & 15

            if (held_run or reach_lost) and not q["fband"]:
                # band search again: the loop has lost its samples or sits at a rail
                lol_set = held_run or bool(q["lock"])
                self.lock = 0
                self._band_search_start()
                if not q["trimmed"] and not q["ftrim"]:
                    self.trim, self.tr, self.hist, self.h_ovf = 16, 0xFFFF, [0] * 16, 0
            else:
                if held_run or reach_lost:
                    # the band is forced: flag it, the loop runs on
                    self.band_err = 1
                    lol_set = held_run or bool(q["lock"])
                    self.lock = 0
                    if q["state"] == LOCKED:
                        self.state = ACQUIRE
                self._sequence(q, good, bad, reach_lost, s_ok, ovf, f_raw, used, df)
                lol_set = lol_set or self._lol_set
        self.r_prev = r
        if lol_set:
            self.lol = 1
        self.q2, self.q1 = q["q1"], 1
        return self.outputs()

    def _sequence(self, q, good, bad, reach_lost, s_ok, ovf, f_raw, used, df):
        """ACQUIRE, TRIM and LOCKED transitions of one edge in the loop."""
        self._lol_set = False
        state = q["state"]
        if state == ACQ_FULL and good and q["lock_cnt"] == 63 and not reach_lost:
            self.state, self.cyc, self.lock_cnt = TRIM, 0, 0
            self.hist, self.h_ovf = [0] * 16, 0
        elif state == ACQUIRE and good and q["lock_cnt"] == 63 and not reach_lost:
            self.state, self.lock = LOCKED, 1
        elif state == LOCKED and bad and q["bad_cnt"] == 3:
            self.state, self.lock, self.lock_cnt, self._lol_set = ACQUIRE, 0, 0, True
        elif state == TRIM and q["walk"]:
            # the end-bin walk (odd FCW): 16 edges to settle on the faster ramp, then 128
            # samples (ten counter periods at 5/8 LSB a cycle), decided at the 145th edge
            if q["cyc"] != WALK_EDGES:
                self.cyc = q["cyc"] + 1
                if q["cyc"] >= WALK_SKIP and used:
                    self.w_all = q["w_all"] + 1
                    self.w_low = q["w_low"] + (1 if df <= 1 else 0)
                    self.w_high = q["w_high"] + (1 if df >= 6 else 0)
            else:
                self.shift = walk_shift(q["w_low"], q["w_high"], q["w_all"])
                self.cyc, self.walk, self.state, self.primed, self.lock_cnt = 0, 0, ACQUIRE, 0, 0
        elif state == TRIM:
            if q["cyc"] != 34:
                self.cyc = q["cyc"] + 1
                if q["cyc"] >= 2 and s_ok:
                    if ovf or f_raw >= 16:
                        self.h_ovf = q["h_ovf"] + 1
                    else:
                        self.hist = list(q["hist"])
                        self.hist[f_raw] += 1
            else:
                has_code, min_code, fits, low = gain_estimate(q["hist"], q["h_ovf"])
                self.cyc, self.hist, self.h_ovf = 0, [0] * 16, 0
                trim = q["trim"]
                if (trim == 16 and low) or fits or trim == 0:
                    self.cal_fail = int(q["cal_fail"] or not fits or (trim == 16 and low))
                    if has_code:
                        self.f0 = min_code
                    self.trimmed = 1
                    if q["fcw"] & 1:
                        # odd FCW: the end-bin walk, the ramp running on
                        self.walk, self.w_low, self.w_high, self.w_all = 1, 0, 0, 0
                    else:
                        self.state, self.primed, self.lock_cnt = ACQUIRE, 0, 0
                else:
                    self.trim = trim - 1
                    self.tr = thermo(self.trim)
