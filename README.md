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

Figures from `signoff run signoff/skaqpll.toml` in CI (all schematic: hand-written transistor
netlists with estimated wire loads; nothing is drawn, so nothing is extracted; no figure here is
from the model, which is not built yet). Limits are the specification's binding rows.

| row | figure | limit | tt | slow | fast | run | state |
|---|---|---|---|---|---|---|---|
| dco_fmin | dco.fmin_mhz | <= 3200 | 2373 | 1719 | 3248 | dco bench | misses at fast |
| dco_fmax | dco.fmax_mhz | >= 4000 | 5664 | 4115 | 7692 | dco bench | met |
| dco_band_overlap | dco.overlap_min_pct | >= 20 | 57.6 | 66.1 | -136 | dco bench | misses at fast (top bands above ~6 GHz) |
| iq_spacing | div.iq_err_deg | <= 4 | 0.0011 | 0.0013 | 0.0010 | div bench, 4.0 GHz in | met |
| iq_duty | div.duty_err_pct | <= 3 | 0.0001 | 0.0001 | 0.00004 | div bench | met |
| iq_spacing_mismatch | div.iq_err_deg | <= 4 | worst of 10: 0.47 | | | div bench, 10 samples at tt | met |
| iq_duty_mismatch | div.duty_err_pct | <= 3 | worst of 10: 0.082 | | | div bench, 10 samples at tt | met |
| tdc_fullscale, tdc_inl (and mismatch) | tdc.* | <= 1, <= 0.75 LSB | 2000 MHz: trim 12 predicted (G 8.97 at trim 16), the code falls near the seam, so no full scale or INL; 1600 MHz: the counter counts backwards in the walk | see pending | see pending | tdc bench | open |
| lock_tt, lock | loop.lock_err_ps | <= 150 | 19.3 | 21.7 | (62.0) | loop bench, settling run | met at tt and slow; at fast the bench stops in its transistor run, so signoff takes no value there (62.0 read from the settling run's waveforms outside signoff) |
| lock_pull_in | loop.pull_in_mhz | >= 2 | 9.4 | 4.0 | (6.5) | loop bench, settling run | met at tt and slow; fast as for lock |
| ref_spur | loop.ref_spur_dbc | <= -35 | not measured in lock | | | loop bench, transistor run | open (the run does not start in lock) |
| power | loop.power_mw | <= 70 | not measured in lock (17.7 mW with the loop not in lock, figure tr_power_not_in_lock_mw) | | | loop bench, transistor run | open |
| model_agreement, dj, rj, cold_start | model.* | | not built | | | | open |
| lane_*, logic_bench, flow_* | | | not built | | | | open |

Other figures of the same runs (schematic): K_D 0.325 / 0.287 / 0.408 MHz a code at tt / slow /
fast; dco start-up at DAC 0: 3.8 / 4.7 / 3.0 ns; dco + dac power 14.3 / 11.4 / 17.9 mW; divider
and both c2c 5.7 / 5.7 / 6.3 mW; REF to CKC distance in lock (design review DR4) 2.8 / 2.1 / 3.4 LSB at
tt / slow / fast (settling run). The DCO tuning curves are in `docs/dco-tuning.png` (written by benches/dco.py at tt,
schematic) and the typical lock transient in `docs/lock.png` (written by benches/loop.py, its
settling run at tt, schematic; `make` writes it again).

The loop bench uses the specification's two-run form, because a whole transistor loop takes
hours a corner here (docs/ci-time.md): the settling run has the oscillator, DAC and dividers
(div, c2c, and the counter with its residue former) behavioural, fitted to the transistor
oscillator at the corner, and the time amplifier, bias and logic (through d_cosim, driving kit
buffers) as they are; the ten-cycle run has every block as transistors. That ten-cycle run does
not yet start in lock (docs/failures/704-loop-transistor-start.md), so it gives no power or
spur in lock.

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
| `benches/` | the benches (`dco`, `div`, `tdc`, `loop`, and decks run outside signoff), `spice.py` runs ngspice, `measure.py` the shared measurements (edges, TIE, phase, spur, duty, I/Q, power) |
| `model/` | the phase-domain model (being built) |
| `sizing/` | scripts that sweep the kit for the gm/ID and HBT fT and delay tables |
| `tests/` | pytest tests of the measurement code, Icarus tests of the logic, a d_cosim smoke deck |
| `signoff/` | the sign-off configuration, the locked limits (copied from the lock) and the pending list |
| `docs/` | the review table, CI time, the lock transient and tuning plots, design failure notes |
