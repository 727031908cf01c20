"""model/controller.py against the RTL, cycle by cycle.

The Icarus bench tests/rtl/tb_dump.sv drives rtl/skaqpll_logic.sv with random words under
random configurations, cold starts on a counting plant (also with cal_fail at both trim ends)
and a locked stretch with dropped REF pulses, held samples and a phase step, and writes each
CKR edge's inputs and outputs to build/logic/controller_trace.txt. The trace is replayed through
Controller and every output is compared at every edge. Needs iverilog and vvp: without them the
test fails.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.controller import (  # noqa: E402
    Controller, gain_estimate, gray_to_bin, phase_error_half_lsb, pi_filter, reseed_half_lsb,
    fine_ok, seed_lsb, walk_shift)

RUN = ROOT / "build" / "logic"
RTL = [ROOT / "rtl" / n for n in ("skaqpll_logic.sv", "skaqpll_watchdog.sv",
                                  "skaqpll_gain_est.sv")]
TRACE = RUN / "controller_trace.txt"
CONFIG_KEYS = ("fcw", "kp", "ki", "force_band", "skip_search", "force_trim", "force_dac",
               "band_cfg", "trim_cfg", "dac_cfg", "f0_cfg")
OUT_KEYS = ("band", "dac", "tr", "trim", "f0", "lock", "lol", "cal_fail", "band_err", "state",
            "e", "valid")


def parse_trace(text):
    """The trace's records: ('C', config) and ('E', rstn, r, t, ovf, outputs); the END line's
    count must match the edges read. Any other line fails."""
    records, edges, end = [], 0, None
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f:
            raise ValueError(f"trace line {n}: empty")
        if f[0] == "C" and len(f) == 1 + len(CONFIG_KEYS):
            records.append(("C", dict(zip(CONFIG_KEYS, map(int, f[1:])))))
        elif f[0] == "E" and len(f) == 5 + len(OUT_KEYS):
            v = list(map(int, f[1:]))
            records.append(("E", v[0], v[1], v[2], v[3], dict(zip(OUT_KEYS, v[4:]))))
            edges += 1
        elif f[0] == "END" and len(f) == 2 and end is None:
            end = int(f[1])
        else:
            raise ValueError(f"trace line {n}: not a record: {line!r}")
    if end is None or end != edges:
        raise ValueError(f"trace: END {end} against {edges} edges read")
    return records


def replay(records):
    """Each edge through Controller; returns (edges, mismatches as (edge, key, rtl, model),
    outputs seen)."""
    ctrl, edge, miss, seen = None, 0, [], []
    for rec in records:
        if rec[0] == "C":
            ctrl = Controller(rec[1])
            continue
        _, rstn, r, t, ovf, rtl = rec
        if ctrl is None:
            raise ValueError("trace: an edge before any configuration")
        out = ctrl.step(r, t, ovf) if rstn else ctrl.reset()
        for k in OUT_KEYS:
            if out[k] != rtl[k]:
                miss.append((edge, k, rtl[k], out[k]))
        seen.append(dict(rtl, shift=ctrl.shift))    # with the reference's seed shift
        edge += 1
    return edge, miss, seen


@pytest.fixture(scope="module")
def trace():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found: the RTL cannot run")
    RUN.mkdir(parents=True, exist_ok=True)
    vvp = RUN / "tb_dump.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'tests' / 'rtl'}", "-s", "tb_dump",
                    "-o", str(vvp)] + [str(p) for p in RTL]
                   + [str(ROOT / "tests" / "rtl" / "tb_dump.sv")], check=True)
    if TRACE.exists():
        TRACE.unlink()
    run = subprocess.run(["vvp", "-n", str(vvp), f"+out={TRACE}"], capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "0 failed" in run.stdout
    return parse_trace(TRACE.read_text())


def test_every_output_every_edge(trace):
    edges, miss, seen = replay(trace)
    assert edges > 20000
    assert not miss, f"{len(miss)} differences, first {miss[:5]}"
    # the trace reaches every state, LOCK, lol, cal_fail, band_err and each trim end
    assert {o["state"] for o in seen} == {0, 1, 2, 3, 4}
    for k in ("lock", "lol", "cal_fail", "band_err"):
        assert any(o[k] for o in seen), k
    assert {0, 16} <= {o["trim"] for o in seen}
    # odd channels' end-bin walks end in each seed shift
    assert {o["shift"] for o in seen} == {-1, 0, 1}


def test_a_changed_output_is_found(trace):
    """One output of one edge changed in the trace: the replay reports that edge and key."""
    i = next(n for n, r in enumerate(trace) if r[0] == "E" and r[5]["state"] == 2)
    rec = list(trace[i])
    rec[5] = dict(rec[5], dac=rec[5]["dac"] ^ 1)
    bad = trace[:i] + [tuple(rec)] + trace[i + 1:]
    _, miss, _ = replay(bad)
    edge = sum(1 for r in trace[:i] if r[0] == "E")
    assert miss == [(edge, "dac", rec[5]["dac"], trace[i][5]["dac"])]


@pytest.mark.parametrize("text", ["E 1 0 0 0\nEND 1\n", "C 40 9\nEND 0\n",
                                  "E 1 0 0 0 16 512 65535 16 3 0 0 0 0 0 0 0\n",
                                  "E 1 0 0 0 16 512 65535 16 3 0 0 0 0 0 0 0\nEND 2\n",
                                  "X 1\nEND 0\n"])
def test_garbled_trace_fails(text):
    with pytest.raises(ValueError):
        parse_trace(text)


def test_gray_to_bin():
    for b in range(64):
        assert gray_to_bin(b ^ (b >> 1)) == b


def test_phase_error_mid_rise_and_clamp():
    # ref 8 LSB ahead of theta: e = 8.5 LSB = 17 half LSB; the clamp at +-16 LSB; the wrap
    assert phase_error_half_lsb(2 * 108, 100) == 17
    assert phase_error_half_lsb(2 * 100, 108) == -15
    assert phase_error_half_lsb(2 * 140, 100) == 32
    assert phase_error_half_lsb(2 * 100, 140) == -32
    assert phase_error_half_lsb(2 * 10, 500) == 32        # 22 LSB ahead across the wrap


def test_reseed_keeps_low_bits_and_moves_whole_counts():
    for theta in range(0, 512, 7):
        for ref2 in (8, 200, 1000):
            new = reseed_half_lsb(ref2, theta)
            assert (new - ref2) % 16 == 0
            d = ((new - 2 * theta + 512) % 1024) - 512
            assert -8 <= d <= 7


def test_pi_filter_sign_and_rails():
    i, dac, _ = pi_filter(500 << 6, 11, 9, 4)     # e = +5.5 LSB: P 49.5, I 500 + 1.375
    assert (i, dac) == ((500 << 6) + 88, 550)
    i, dac, frozen = pi_filter(1020 << 6, 32, 9, 4)       # at the top rail: I frozen
    assert frozen and i == 1020 << 6 and dac == 1023
    i, dac, frozen = pi_filter(3 << 6, -32, 9, 4)
    assert frozen and i == 3 << 6 and dac == 0


def test_gain_estimate():
    # G = 8 with end bins of half a code: 2, 4 x 7, 2 over 32 samples
    h = [0] * 16
    h[3], h[11] = 2, 2
    for c in range(4, 11):
        h[c] = 4
    assert gain_estimate(h, 0) == (True, 3, True, False)
    # one more full bin (G = 9): too much gain; the top bin as ovf instead reads the same
    h9 = list(h)
    h9[11], h9[12] = 4, 2
    assert gain_estimate(h9, 0)[2:] == (False, False)
    h9o = list(h9)
    h9o[12] = 0
    assert gain_estimate(h9o, 2)[2:] == (False, False)
    # one bin fewer (G = 7): fits and low
    h7 = list(h)
    h7[10], h7[11] = 2, 0
    assert gain_estimate(h7, 0)[2:] == (True, True)
    # nothing seen; a single code
    assert gain_estimate([0] * 16, 0) == (False, 0, False, False)
    one = [0] * 16
    one[5] = 32
    assert gain_estimate(one, 0) == (True, 5, True, True)


def test_walk_shift():
    # 128 samples: the edge of f - f0 = 2 at 8 n_low / 128 LSB, that of 6 at 8 - 8 n_high / 128
    assert walk_shift(24, 40, 128) == 0       # 1.5 and 2.5 LSB: one code apart, kept
    assert walk_shift(23, 40, 128) == 1       # 1.44 and 2.5: the shift moves both by ~1 LSB
    assert walk_shift(40, 23, 128) == -1
    assert walk_shift(40, 24, 128) == 0
    assert walk_shift(12, 20, 64) == 0        # the same over 64 samples
    assert walk_shift(11, 20, 64) == 1
    assert walk_shift(32, 32, 128) == 0


def test_seed_lsb():
    assert [seed_lsb(33, s) for s in (-1, 0, 1)] == [3, 2, 1]
    assert [seed_lsb(40, s) for s in (-1, 0, 1)] == [4, 4, 4]


def test_fine_ok_window():
    # trimmed (or trim forced): f0 - 1..f0 + 9; before trim: f0 - 1..f0 + 13
    assert [fine_ok(f, 3) for f in (1, 2, 12, 13)] == [False, True, True, False]
    assert [fine_ok(f, 3, True) for f in (1, 2, 16, 17)] == [False, True, True, False]
    assert fine_ok(63, 0) and not fine_ok(62, 0)           # f0 - 1 across the wrap
