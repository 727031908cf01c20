"""The counter's count from every start state of its seven state flops (the design review, R1).

next_state() is the count's logic as blocks/counter.sp builds it (one clkd edge); a second,
independent reading evaluates the netlist's own gates (pass-gate muxes, inverters, the kit nand)
for every state, so the equations and the netlist are held to each other. Then from each of the
128 start states the Gray word g5..g0 must join the count cycle within JOIN_CLOCKS clocks and
count up by one a clock from then on; the clear (rstn low) puts every flop at 0, count 0.
"""
import re
from pathlib import Path

import pytest

BLOCK = Path(__file__).resolve().parent.parent / "blocks" / "counter.sp"
BITS = ("g0", "b1", "g1", "g2", "g3", "g4", "g5")
JOIN_CLOCKS = 3          # the block's comment: onto the cycle within three counts
RUN_CLOCKS = 2 * 64 + 8  # two whole wraps after joining


def next_state(s):
    """One count clock. g0' = not b1, b1' = g0 (Johnson pair); p = g2^g3^g4^g5;
    g1' = g0 ? not p : g1; g5..g2 take their Gray step when (g0 b1) = (0 1), else hold.
    Gray step of g5..g2: g2 toggles if p = 0; else the bit left of the lowest one of g2, g3, g4
    toggles, and g5 when g2 = g3 = 0."""
    g0, b1, g1, g2, g3, g4, g5 = (s[b] for b in BITS)
    p = g2 ^ g3 ^ g4 ^ g5
    up = [g2, g3, g4, g5]
    if g0 == 0 and b1 == 1:
        if p == 0:
            up[0] ^= 1
        elif g2:
            up[1] ^= 1
        elif g3:
            up[2] ^= 1
        else:
            up[3] ^= 1
    return dict(zip(BITS, [1 - b1, g0, (1 - p) if g0 else g1] + up))


def word(s):
    """Binary value of the Gray word g5..g0 that the sample latches read."""
    g = [s["g0"], s["g1"], s["g2"], s["g3"], s["g4"], s["g5"]]
    b, acc = 0, 0
    for i in reversed(range(6)):
        acc ^= g[i]
        b |= acc << i
    return b


def on_cycle(s):
    """A state of the count cycle: b1 is the binary bit 1 of the word (no redundant state)."""
    return s["b1"] == (word(s) >> 1) & 1


def clear():
    """rstn low: every count flop's output held at 0."""
    return {b: 0 for b in BITS}


def all_states():
    return [{b: (n >> i) & 1 for i, b in enumerate(BITS)} for n in range(2 ** len(BITS))]


# ---- the netlist's own gates ----------------------------------------------------------------

def _counter_lines(text=None):
    text = BLOCK.read_text() if text is None else text
    body = text.split(".subckt counter ckc", 1)[1].split(".ends counter", 1)[0]
    lines = []
    for ln in body.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        elif ln.strip() and not ln.startswith("*"):
            lines.append(ln)
    return [[tok for tok in ln.split() if "=" not in tok] for ln in lines[1:]]


def netlist_next_state(s, text=None):
    """One clkd edge from the netlist: each flop clocked by clkd takes the value its d net
    settles to, with rstn high, evaluating pass-gate muxes, inverters and kit nand2 cells."""
    inst = _counter_lines(text)
    flops = {x[3]: x[1] for x in inst
             if x[-1] in ("counter_tspcr", "counter_tspcpr") and x[2] == "clkd"}
    val = dict(s)
    val.update(vdd=1, vss=0, rstn=1)
    for _ in range(20):
        changed = False
        for x in inst:
            cell, n = x[-1], x[1:-1]
            if cell == "counter_inv" and n[0] in val and n[1] not in val:
                val[n[1]] = 1 - val[n[0]]
            elif cell == "counter_mux" and n[3] in val and n[4] in val:
                if val[n[4]] != 1 - val[n[3]]:
                    raise AssertionError(f"{x[0]}: select and its complement agree")
                src = n[2] if val[n[3]] else n[1]
                if src in val and n[0] not in val:
                    val[n[0]] = val[src]
                else:
                    continue
            elif cell == "sg13g2_nand2_1" and n[1] in val and n[2] in val and n[0] not in val:
                val[n[0]] = 1 - (val[n[1]] & val[n[2]])
            else:
                continue
            changed = True
        if not changed:
            break
    missing = [q for q, d in flops.items() if d not in val]
    if missing:
        raise AssertionError(f"d of {missing} did not settle")
    return {q: val[flops[q]] for q in BITS}


def test_the_netlist_has_the_seven_count_flops_on_clkd():
    inst = _counter_lines()
    q = sorted(x[3] for x in inst
               if x[-1] in ("counter_tspcr", "counter_tspcpr") and x[2] == "clkd")
    assert q == sorted(BITS)
    # each has the clear on its rstn pin
    assert all(x[4] == "rsti" for x in inst
               if x[-1] in ("counter_tspcr", "counter_tspcpr"))


@pytest.mark.parametrize("n", range(128))
def test_netlist_gates_give_the_next_state(n):
    s = all_states()[n]
    assert netlist_next_state(s) == next_state(s)


def test_the_netlist_reading_sees_a_swapped_mux_input():
    text = BLOCK.read_text()
    bad = text.replace("XH3 d3 y3 g3 g0 g0n", "XH3 d3 g3 y3 g0 g0n")
    assert bad != text
    assert any(netlist_next_state(s, bad) != next_state(s) for s in all_states())


def test_next_state_is_not_the_former_counter():
    # the former counter took the upper parity from g1: from g0 = 0, b1 = 1, rest 0 it ran
    # 63, 62, 61, ...; here the word counts up from the third clock
    s = {"g0": 0, "b1": 1, "g1": 0, "g2": 0, "g3": 0, "g4": 0, "g5": 0}
    words = []
    for _ in range(8):
        s = next_state(s)
        words.append(word(s))
    assert [(b - a) % 64 for a, b in zip(words[2:], words[3:])] == [1] * 5


@pytest.mark.parametrize("n", range(128))
def test_every_start_state_joins_the_cycle_and_counts_up(n):
    s = all_states()[n]
    joined = None
    for k in range(JOIN_CLOCKS + 1):
        if on_cycle(s):
            joined = k
            break
        s = next_state(s)
    assert joined is not None, f"state {n} not on the cycle after {JOIN_CLOCKS} clocks"
    for _ in range(RUN_CLOCKS):
        nxt = next_state(s)
        assert on_cycle(nxt)
        assert word(nxt) == (word(s) + 1) % 64
        s = nxt


def test_the_slowest_states_take_three_clocks():
    def clocks_to_join(s):
        k = 0
        while not on_cycle(s):
            s = next_state(s)
            k += 1
        return k
    worst = max(clocks_to_join(s) for s in all_states())
    assert worst == JOIN_CLOCKS
    assert clocks_to_join({"g0": 0, "b1": 1, "g1": 0, "g2": 0, "g3": 0, "g4": 0, "g5": 0}) == 3


def test_on_cycle_rejects_a_redundant_state():
    # b1 = 1 with the word 0: the state that counted backwards in the former counter
    assert not on_cycle({"g0": 0, "b1": 1, "g1": 0, "g2": 0, "g3": 0, "g4": 0, "g5": 0})
    assert on_cycle({"g0": 1, "b1": 1, "g1": 1, "g2": 0, "g3": 0, "g4": 0, "g5": 0})  # word 2


def test_clear_gives_count_zero_then_one_a_clock():
    for s in all_states()[::17]:
        s = clear()
        assert on_cycle(s) and word(s) == 0
        for k in range(1, 70):
            s = next_state(s)
            assert word(s) == k % 64


def test_the_netlist_clears_every_count_flop():
    # rstn reaches the flops' clear pins through two inverters, so rsti follows rstn
    inst = {x[0]: x for x in _counter_lines()}
    assert inst["XRS1"][1:3] == ["rstn", "rstb"] and inst["XRS1"][-1] == "counter_inv"
    assert inst["XRS2"][1:3] == ["rstb", "rsti"] and inst["XRS2"][-1] == "counter_inv"
    text = BLOCK.read_text()
    for cell in ("counter_tspcr", "counter_tspcpr"):
        sub = re.search(rf"\.subckt {cell} (.*?)\.ends {cell}", text, re.S).group(1)
        # a p device from vdd onto qb gated by rstn, an n device in stage 3 gated by rstn
        assert re.search(r"^XM\w+ qb rstn vdd vdd sg13_lv_pmos", sub, re.M)
        assert re.search(r"^XM\w+ \w+ rstn vss vss sg13_lv_nmos", sub, re.M)


# ---- the timer's load value ------------------------------------------------------------------

def lfsr_step(q):
    """The timer register one edge on: q0' = q4 xor q1, q_i' = q_(i-1) (x^5 + x^2 + 1)."""
    return [q[4] ^ q[1], q[0], q[1], q[2], q[3]]


def timer_load(f_half):
    """The value the netlist loads at the second edge after CKR for F = floor(FCW/2), read from
    its gates: XLD0..XLD5 (kit inverter, xnor2, or2) and the load inputs of XU0..XU4."""
    fcw = {f"fcw{i + 1}": (f_half >> i) & 1 for i in range(5)}
    val = dict(fcw, vdd=1, vss=0)
    gates = {x[0]: x for x in _counter_lines() if x[0].startswith("XLD")}
    for _ in range(len(gates)):
        for x in gates.values():
            cell, n = x[-1], x[1:-1]
            if cell == "counter_inv" and n[0] in val:
                val[n[1]] = 1 - val[n[0]]
            elif cell == "sg13g2_xnor2_1" and n[1] in val and n[2] in val:
                val[n[0]] = 1 - (val[n[1]] ^ val[n[2]])
            elif cell == "sg13g2_or2_1" and n[1] in val and n[2] in val:
                val[n[0]] = val[n[1]] | val[n[2]]
    muxes = {x[0]: x for x in _counter_lines() if x[0] in [f"XU{i}" for i in range(5)]}
    return [val[muxes[f"XU{i}"][3]] for i in range(5)]


@pytest.mark.parametrize("f_half", range(16, 21))
def test_the_timer_reaches_its_window_f_minus_8_edges_after_its_load(f_half):
    # loaded at the second edge after CKR, the window (q3..q0 = 0000) comes F - 6 edges after
    # CKR; the match flop then forces CKT at F - 4 and the release follows at F - 3
    q = timer_load(f_half)
    hits = []
    for k in range(31):
        if not any(q[:4]):
            hits.append(k)
        q = lfsr_step(q)
    assert hits == [f_half - 8]
