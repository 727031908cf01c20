# skaqpll

skaqpll is the transmit clock of a chiplet die-to-die link on IHP SG13G2: a counter-assisted
digital PLL whose phase detector is the loop counter itself, refined by a time-amplifier TDC,
around a three-stage HBT ECL ring at 3.2 to 4.0 GHz. A CML divide-by-2 gives I (lane
serializers) and Q (forwarded clock) at 1.6 to 2.0 GHz. The reference is 100 MHz; channels are
FCW = 32..40 times it. The requirements are the specification; its corners and rows are locked
in `signoff/skaqpll.limits.toml`.

```
 REF ─┬─ replica of REF's retimer paths ─► residue ──TIN, PED──► ta ──CMP──┐
      │                                        ▲                 ▲ pre     │
      └──► counter ──CKR───────────────────────┴─────────────────┘         │
            ▲   │ cnt_r, cnt_t (Gray), ovf in output registers; CKR = logic clock; rstn clears
           CKC  ▼                                             (CMP retimed on a falling, then a rising CKC edge: CKT)
 bias ─► dco ─► div ─┬─ I ─► c2c ─► CKC
  (PTAT   ▲ band[4:0] └─ Q ─► c2c (dummy, equal load)
 in dco)  │ dac[9:0]
          └── logic (SystemVerilog on CKR): sequencer, band search, TA trim, PI filter,
              lock and loss of lock, watchdogs, registers ──► trim[15:0] to ta
```

The channel is set on the top's FCW pins (fcw0..fcw5, static). They set the counter's time-out
and reach the logic, which samples them when RSTN is released, so FCW must be changed only
while RSTN is low.

## Results

Figures from this step's CI run (`.ci/run` in a clean clone, `signoff run` on both
configurations; the CI-time page) for the ta, tdc, loop and model rows, the others from the CI
runs before it (no block they judge changed since), unless a cell says "outside signoff" (the
same bench run by hand, named in the failure note cited in `signoff/pending`). The TA is drawn:
the ta, tdc, loop and model benches simulate its extraction ("TA extracted": Magic's, through
`signoff extract`, exactly parallel devices merged), with the other blocks as schematics
(hand-written transistor netlists); "schematic" alone means no block in the run is extracted.
"Model" is the phase-domain model fitted at the same corner to the model bench's block runs,
its TDC the corner's transistor TDC (bias, counter, residue former and the extracted TA)
measured by the tdc bench's short method. Limits are the specification's binding rows and the
project's own rows (marked *).

| row | figure | limit | tt | slow | fast | run, from | state |
|---|---|---|---|---|---|---|---|
| dco_fmin | dco.fmin_mhz | <= 3200 | 2159 | 1743 | 2722 | dco bench, schematic | met |
| dco_fmax | dco.fmax_mhz | >= 4000 | 5766 | 4574 | 7275 | dco bench, schematic | met |
| dco_band_overlap | dco.overlap_min_pct | >= 20 | 60.0 | 59.9 | 63.3 | dco bench, schematic | met |
| dco_vce * | dco.vce_margin_v | >= 0 | 0.254 | 0.184 | 0.308 | dco bench, schematic (rating 1.6 V) | met |
| iq_spacing | div.iq_err_deg | <= 4 | 0.038 | 0.073 | 0.021 | div bench, clocked by the ring at 4.0 GHz, schematic | met |
| iq_duty | div.duty_err_pct | <= 3 | 0.00016 | 0.00021 | 0.00012 | div bench, clocked by the ring, schematic | met |
| iq_spacing_mismatch | div.iq_err_deg | <= 4 | worst of 10: 3.88; mean + 3 sigma of 30: 4.87 | | | div bench clocked by the ring, mismatch on every device, samples at tt, schematic (CI run); the ring at 3801..4097 MHz across the samples, its band and code not retuned a sample | unmet: the ten samples pass, the project's row iq_spacing_mismatch_3sigma misses (pending; three attempts recorded) |
| iq_duty_mismatch | div.duty_err_pct | <= 3 | worst of 10: 0.15 | | | div bench clocked by the ring, 10 samples at tt, schematic | met |
| counter_count * | counter.count_err_max | <= 0 | 0 (2.0 GHz) | 0 (2.2 GHz) | 0 (3.0 GHz) | counter bench from the start state that ran backwards, schematic | met; ten mismatch samples 0 outside signoff |
| counter_clear * | counter.clear_high_bits | <= 0 | 0 | 0 | 0 | counter bench, schematic | met |
| ta_inl | ta.inl_lsb (signoff/ta.toml) | <= 0.75 | 0.865 (1600), 0.994 (2000) | 1.025, 1.151 | 0.710, 0.825 | ta bench: the TA alone, extracted, TIN swept over one counter period from the seam, 1600 / 2000 MHz | open: met at fast 1600 MHz only; a steep stretch over the first 1..2 LSB past the seam (three attempts recorded) |
| tdc_fullscale, tdc_inl | tdc.fullscale_err_lsb, tdc.inl_lsb | <= 1, <= 0.75 | missed (the TA alone misses ta_inl here: 0.865 LSB at 1600 MHz, 0.994 at 2000); runs stop at the seam | missed (the TA alone misses ta_inl here: 1.025, 1.151); runs stop at the seam | 1600 MHz: 0.18, 0.34; 2000 MHz: 0.32, 0.20 | tdc bench, 1600 and 2000 MHz, TA extracted, INL over every edge of the period (R21) | met at fast; missed at tt and slow, where the runs also stop at the seam (R11) |
| tdc_*_mismatch | as above | as above | missed (the TA alone misses ta_inl at tt); sample 8: 0.14, 0.18; nine samples stop at the seam | | | tdc bench, 10 samples at tt, 1600 MHz, TA extracted | missed; nine samples stop at the seam (R11) |
| tdc_timeout_margin * | tdc.timeout_margin_counts | >= 1 | runs stop at the seam (sample 8: 1.13) | runs stop at the seam | 1.47 (1600), 1.46 (1650) | tdc bench at the trim the logic's rule leaves (9 at fast), TA extracted | met at fast; open at tt and slow (R11) |
| trim_rule_ok * | tdc.trim_rule_ok | >= 1 | runs stop at the seam | runs stop at the seam | 1 (1600, 1650, 2000 MHz) | tdc bench, TA extracted | met at fast; open at tt and slow (R11) |
| tdc_top_fcw32_gain * | model.gain16 | >= 8 | 9.04 | 8.94 | 9.17 | model bench: the TDC's crossing gain at trim 16, 1600 MHz, FCW 32 on the top's FCW pins, the counter instanced by the top's own line, TA extracted | met |
| lock_tt, lock | loop.lock_err_ps | <= 150 | 35.0 | 24.9 | 57.2 | loop bench, settling run (see below), TA extracted, at the rule's trim | met |
| lock_pull_in | loop.pull_in_mhz | >= 2 | 4.20 | 3.38 | 7.26 | loop bench, settling run, the first whole cycle at the preset | met |
| lock_transistors_count | loop.tr_count_err_max | <= 1 | 0 | 0 | 0 | loop bench, transistor run (every block as transistors, TA extracted): \|cnt_r step - FCW/2\| over its 7 / 8 / 9 cycles in lock; the exact count against the CKC edges in the waveform 0 at every corner | met |
| lock_transistors_correction | loop.tr_correction_ok | >= 1 | 1 | 1 | 1 | loop bench, transistor run started at its warm locked code: the correction of a first phase error of +2.5 LSB at every corner (a start with the DCO leading at slow does not correct: listed) | met |
| ref_spur | loop.ref_spur_dbc | <= -35 | -45.4 | -47.8 | -44.0 | loop bench, transistor run over its 7 / 8 / 9 cycles in lock (resolution 14.3 / 12.5 / 11.1 MHz), TA extracted | met |
| power | loop.power_mw | <= 70 | 26.3 | | | loop bench, transistor run in lock, both supplies, TA extracted | met |
| model_agreement | loop.step_err_pct | <= 20 | 21.65 | 32.45 | 15.16 | loop bench: the model on the TDC fit from the settling run's start, across its 3 LSB reference phase step, against that run | open at tt and slow since the loop runs at the rule's trim (failure notes) |
| dj | model.dj_tie_pp_ps | <= 100 (stretch 70) | 31.6 (FCW 34) | 36.5 (FCW 37) | 40.7 (FCW 35) | model bench: model on the transistor TDC, TA extracted | met |
| rj | model.rj_rms_ps | <= 10 (stretch 8) | 8.04 | (7.17) | (9.31) | model bench: model, an estimate | met (the stretch 8 missed at tt, 8.04, and at fast, 9.31) |
| cold_start | model.coldstart_us | <= 25 | 7.72 | 8.49 | 7.58 | model bench: model with the logic's bit-exact reference | met |
| drift_lock_held * | model.drift_lock_held | >= 1 | 1 | 0 | 1 | model bench: model; locked at each end of -40..125 C and vcc 2.5 V +-5 %, drifted to the opposite end | open at slow (three attempts recorded) |
| logic_bench | logic.failures | <= 0 | 0 (2 listed misses) | | | logic bench (RTL in Icarus around the model) | met |
| logic_odd_distance *, logic_even_distance * | REF to CKC edge, FCW 33 and 40 | >= 1.5, >= 2 LSB | 1.51, 3.36 | | | logic bench | met |
| lane_*, flow_* | | | not built | | | | open |

Other figures of the same runs (schematic): K_D 0.413 / 0.297 / 0.542 MHz a code (dco bench) at
tt / slow / fast; dco start-up at DAC 0 2.42 / 3.39 / 1.65 ns; dco + dac power 16.9 / 18.8 /
16.1 mW; divider and both c2c 5.7 / 5.8 / 6.3 mW (div bench, clocked by the ring); the whole IP in the transistor run 26.3 / 27.7 / 26.4 mW (loop bench, over its cycles in lock, both supplies, TA extracted); counter 2.5 / 2.4 / 4.2 mW at its bench's
clock (over the architecture's 2 mW budget: every count flop is now clocked each cycle); the
DAC span of the channel bands 10.9 / 8.0 / 14.4 % against an estimated need of 9.8 / 11.9 /
8.5 %; cnt_r setup 4.8 / 4.7 / 4.8 ns and hold 5.2 / 5.3 / 5.1 ns around CKR (DR5 asks 7 ns of
hold); REF's distance from a CKC edge in lock, with the loop at the rule's trim, 0.74 / 1.24 /
0.99 LSB over the settling run's hold and 1.11 / 0.61 / 1.91 LSB over the transistor run's cycles
in lock (DR4 asks 2; at trim 8 on the schematic TA they read 1.70 / 2.20 / 2.55 and 2.86 / 1.74 /
1.53). The model's fits (model bench, this step's CI run, TA extracted): the transistor TDC at
1600 MHz, its crossing gain at trim 16 9.04 / 8.94 / 9.17, its seam -0.107 / -0.119 / -0.063 Tc,
CKR 358 / 501 / 263 ps after its CKC edge, the trim its crossing gain predicts 11 / 12 / 11;
drift between the temperature and supply ends 158.8 / 230.6 / 120.5 MHz; the TDC's share of RJ
68 / 77 / 66 %, the ring's HBTs 21 / 18 / 20 %. On that TDC the logic's own trim rule
stops at 7..9 at tt and 4..9 at slow over the nine channels, below the trim the crossing gain
predicts (failure note "model: on the measured TDC the logic's trim rule stops away from the
full scale at tt and slow"); DJ stays within its row there. The drawn TA (ta bench, 1600 MHz,
outside signoff; failure note "ta_inl: the second and third attempts on the extracted TA"): its
endpoint gain 8.53 extracted against 8.15 on the schematic at tt (8.78 against 8.27 at slow), and
the comparator's delay from CKR at the smallest residue, the line's intercept t0, 1094 against 733
ps at tt (1296 against 842 at slow): the extraction's loads on the comparator's fold and output
nodes slow it most at small overdrive. Its area is 5731 um2 (`signoff run signoff/ta.toml`, lvs). Counter's MSB period 64 CKC cycles at every corner (counter bench). The crossings (outside CI) are on the crossings page, `doc/crossings.md`. The RJ figure is an estimate: ngspice has
no periodic noise analysis and its devices are silent in transient, so the ring's noise comes
from its ISF (20 charge kicks in one transient) and .noise at one bias point, the reference
floor is an assumed -150 dBc/Hz, and the jitter of a noiseless run is never given as random
jitter. The DCO tuning curves are in `doc/dco-tuning.png` (written by benches/dco.py at tt in
this step's CI run, schematic). `doc/lock.png` is the typical lock transient of the first loop
(benches/loop.py's settling run at tt before this step's oscillator and TA; `make` writes it
again).

The tdc bench (back in `signoff run` in this step) takes each residue in a short deck of its
own, started from a lead-in deck's end state and stopped when CKT rises, and locates every code
edge from the cycles' crossing times against the CKC edges that quantize them; it replays the
logic's own trim rule on those curves and judges the rows at the trim where the rule stops
(trim_rule_ok). At tt and slow its runs stop at the seam: the REF retimer still takes REF up to
~0.1 Tc after its CKC edge and decides late (R11; three attempts at a sense-amplifier retimer
recorded, the best band 33..75 ps against 15 ps, not kept). The CMP retimer now takes CMP on a
falling and then a rising CKC edge (1.5 periods in the time-out budget, R10). Reference input:
REF is a 1.2 V CMOS input; the benches drive it through two kit inverters (about 60 ps edges).
A 300 ps edge through 50 ohm and a pad's 0.4 pF (R17) moved the seam by about 0.05 Tc in the
tdc bench at fast and nothing else it reads; with the sense-amplifier attempt the duty (45 %,
55 %) changed nothing in the residue and TA bench. The datasheet (not written yet) is to state
the edge and duty allowed.

The loop bench uses the specification's two-run form, because a whole transistor loop takes
hours a corner here (the CI-time page, `doc/ci-time.md`). Its fit stage measures the transistor
oscillator (the dco bench's functions) and, beside it, the transistor TDC (its TA extracted)
by the tdc bench's short method (`measure_tdc`): trim 16 at four residues, then the trim that
their crossing gain predicts, the trim the logic's rule leaves, where the fit is taken and which
both runs force (R20); its lowest code f0 configures the logic of both runs, its seam and CKR
delay fit the behavioural counter, and the whole fit is the model's TDC. The start-up runs go
beside the TDC fit, once the dco fit has given band and code. The settling run has the oscillator, DAC and dividers (div, c2c, and the counter, a copy
fitted at the corner that behav/counter_gen.py writes into the run folder) behavioural, and the
residue former, time amplifier, bias and logic (through d_cosim, driving kit buffers) as
transistors; it starts 12 codes (5..7 MHz) above the fitted code, and its REF steps 3 LSB
(187.5 ps) later five cycles after the preset applies, the specification's reference phase
step, which the model (on the same TDC fit and the run's own REF edges) follows from the run's
first edge clear of the seam for model_agreement; the ten-cycle run has every block as transistors and starts in lock at its own
warm locked code: start-up runs of the analog chain warm the HBTs and settle the c2c's
self-bias and find that code, then the whole deck's operating point is solved with the chain's
nodes held at their values and RSTN low (`option rshunt=1e9` gives the dynamic nodes a path).
Its first REF edge is placed, by a prediction calibrated on a pilot of the same deck, so that
REF's edges up to the logic's first sample and the correction's path to the lock point stay
clear of the retimer's late window, and the logic's first sample sees a phase error of +2..3
LSB (the DCO lagging, at every corner) where the window allows (R13, R19); row lock_transistors_count is |cnt_r step - FCW/2| over the
cycles in lock, and the count is also checked exactly against the CKC edges in the waveform (a
miss fails the run); spur, power and REF's
distance from CKC edges are taken over its last contiguous cycles whose phase error (the
logic's bit-exact reference replayed on the run's words) is within 2 LSB.

What is not met or not built yet is listed, with its reason and best figure, in
`signoff/pending`, which CI prints: among them the TDC's seam at tt and slow (R11), ta_inl on the
extracted TA (three attempts recorded), the residue and TA's edge and linearity bounds (R4), the
REF-to-CKC distance in lock (DR4), the model's agreement at tt and slow, the transistor run at
slow started with the DCO leading, the drift case at slow (three attempts recorded), the odd
channels' locked phase in the retimer's late window (R23), the lanes, the flow and the
datasheet.

## Set-up: two commands

```
make          # the typical closed loop (loop bench, tt): prints its figures, writes doc/lock.png
make test     # everything CI runs: installs, builds, pytest, the logic's Icarus tests, signoff run
```

`make test` is `.ci/run`. Both need this machine's tools: ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, Magic and Netgen (through `signoff`), and
`signoff`. Other targets: `make layout` draws the TA (`build/layout/ta.gds`, a build output,
never committed), `make extract` extracts it (`signoff extract`, then the merge of parallel
devices), `make layout-png` renders its picture with KLayout's Python module.

## signoff

`signoff` is the project's sign-off tool and the project needs it: `signoff run
signoff/skaqpll.toml` runs the benches at the typical, slow and fast corners (and mismatch
samples where a row asks for them) and holds each figure to the specification; `signoff run
signoff/ta.toml` checks the drawn TA (DRC, LVS, extraction, the ta bench for row ta_inl, and the
layout fault). CI runs both (`make signoff`). Each run's last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, with its reason.

## Layout of the project

| folder | what |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block: bias, dac, dco, div, c2c, counter, residue, ta, and the top `skaqpll` |
| `layout/` | the one drawn block: `ta.py` draws the TA (C_A among the C_B units, the interleaved I_A and I_B trim units, the steering switches, precharge, the pedestal's cancellation, the comparator and its flop) with gdstk into `build/layout/ta.gds`; `ta_merged.py` merges the exactly parallel devices of Magic's extraction (one instance with m = N, 1045 MOS as 181) into the netlist that both configurations simulate |
| `behav/` | behavioural models of the blocks with the same ports (B-sources and XSPICE), for closing the loop before the transistors and for the loop's settling run |
| `rtl/` | the logic in SystemVerilog (sequencer, band search, TA trim by the density rule, phase detector, PI filter, lock and loss of lock, watchdogs, registers) and its d_cosim wrapper |
| `benches/` | the benches (`dco`, `div`, `counter` (counter_check.py), `tdc`, `loop`, `model`, `logic` with its cocotb module, and `ta_pedestal` and `cmp_retime` (the CMP retimer stepped across a CKC period) run outside signoff), `spice.py` runs ngspice, `measure.py` the shared measurements (edges, TIE, phase, spur, duty, I/Q, power) |
| `model/` | the phase-domain model (NumPy, SciPy): oscillator law, counter and TA TDC, plant, loop driver, DJ, cold start and step figures, linear loop, random-jitter estimate; `controller.py` is the bit-exact Python reference of the logic |
| `sizing/` | scripts that sweep the kit for the gm/ID and HBT fT and delay tables |
| `tests/` | pytest tests of the measurement code, the model, the counter's states and the benches' own code; Icarus tests of the logic; a d_cosim smoke deck; `faults/` the planted bugs that signoff applies to a copy |
| `signoff/` | the two sign-off configurations, `skaqpll.toml` (the whole IP, kind models) and `ta.toml` (the drawn TA, kind analog: DRC, LVS, C-only extraction and the ta bench), the locked limits (copied from the lock) and the pending list |
| `doc/` | the review table (`design_review.rst`), the CI-time page, the crossings page, the lock transient and tuning plots, the TA's layout (`ta-layout.png`, rendered from the built GDS by `ta_layout_png.py`, `make layout-png`), design failure notes |
