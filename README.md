# skaqpll

skaqpll is the transmit clock of a chiplet die-to-die link on IHP SG13G2: a counter-assisted
digital PLL whose phase detector is the loop counter itself, refined by a time-amplifier TDC,
around a three-stage HBT ECL ring at 3.2 to 4.0 GHz. A CML divide-by-2 gives I (lane
serializers) and Q (forwarded clock) at 1.6 to 2.0 GHz. The reference is 100 MHz; channels are
FCW = 32..40 times it. The requirements are the specification; its corners and rows are locked
in `signoff/skaqpll.limits.toml`.

```
 REF ─┬─ replica tcq ─► residue ──TIN──► ta ──CMP──┐        (TIN = (CKR xor REFd) and REFd)
      │                   ▲               ▲ pre     │
      └──► counter ──CKR──┴───────────────┘         │  (CMP retimed by two CKC stages: CKT)
            ▲   │ cnt_r, cnt_t (Gray, frozen), ovf in output registers; CKR = logic clock
           CKC  ▼
 bias ─► dco ─► div ─┬─ I ─► c2c ─► CKC
  ▲      ▲ band[4:0] └─ Q ─► c2c (dummy, equal load)
  │      │ dac[9:0]
  └──── logic (SystemVerilog on CKR): phase detector, PI filter ──► trim[15:0] to ta
```

## Results

RESULTS_TABLE

Each figure names the run that made it and what it comes from: "schematic" is a transistor
netlist of hand-written blocks with estimated wire loads (nothing is drawn yet); no figure here
comes from the model or from an extracted layout. What is not met or not built yet is listed,
with its reason and best figure, in `signoff/pending`, which CI prints.

## Set-up: two commands

```
make          # the typical closed loop (loop bench, tt): prints its figures, writes docs/lock.png
make test     # everything CI runs: installs, builds, pytest, the logic's Icarus tests, signoff run
```

`make test` is `.ci/run`. Both need this machine's tools: ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, and `signoff`.

## signoff

`signoff` is the project's sign-off tool and the project needs it: `signoff run
signoff/skaqpll.toml` runs the benches at the typical, slow and fast corners (and mismatch
samples where a row asks for them) and holds each figure to the specification. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, with its reason.

## Layout of the project

| folder | what |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block: bias, dac, dco, div, c2c, counter, residue, ta, and the top `skaqpll` |
| `behav/` | behavioural models of the blocks with the same ports (B-sources and XSPICE), for closing the loop before the transistors and for the loop's settling run |
| `rtl/` | the logic in SystemVerilog (phase detector, PI filter) and its d_cosim wrapper |
| `benches/` | the benches (`dco`, `div`, `tdc`, `loop`, and hand-run decks), `spice.py` runs ngspice |
| `model/` | measurement code used by the benches (edges, TIE, phase, spur, duty, I/Q, power) |
| `sizing/` | scripts that sweep the kit for the gm/ID and HBT fT and delay tables |
| `tests/` | pytest tests of the measurement code, Icarus tests of the logic, a d_cosim smoke deck |
| `signoff/` | the sign-off configuration, the locked limits (copied from the lock) and the pending list |
| `docs/` | the review table, CI time, the lock transient and tuning plots, design failure notes |
