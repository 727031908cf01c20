# Crossings

The specification asks, before the corners count as closed, for each block's shortest bench to
run once, outside CI, at the crossings that its ranges allow (the specification, "The check").
This page holds those runs. Every figure is from outside signoff; none is a sign-off figure.
All are from schematics (hand-written transistor netlists with estimated wire loads) except the
ta bench's, which simulate the TA's extracted layout (Magic's extraction, exactly parallel
devices merged) with the residue former, the bias block and the kit gates around it as
schematics.

## The crossings

The locked corners put process, supplies, temperature and the passives' and HBTs' corners
together: slow is ss, 125 C, vdd 1.14 V, vcc 2.375 V, res/cap/hbt wcs; fast is ff, -40 C,
vdd 1.26 V, vcc 2.625 V, res/cap/hbt bcs. The crossings take them apart:

| crossing | MOS | HBT | res, cap | temperature | vdd | vcc |
|---|---|---|---|---|---|---|
| 1 slow and cold | ss | wcs | wcs | -40 C | 1.14 V | 2.375 V |
| 2 fast and hot at low supply | ff | bcs | bcs | 125 C | 1.14 V | 2.375 V |
| 3 slow transistors, fast passives, cold | ss | wcs | bcs | -40 C | 1.14 V | 2.375 V |
| 4 fast transistors, slow passives, hot | ff | bcs | wcs | 125 C | 1.26 V | 2.625 V |

## The benches

| blocks | shortest bench | rows that judge it |
|---|---|---|
| bias, dac, dco | dco bench (benches/dco.py) | dco_fmin <= 3200 MHz, dco_fmax >= 4000 MHz, dco_band_overlap >= 20 %, dco_vce >= 0 V (project row) |
| div, c2c | div bench (benches/div.py), 4.0 GHz in (the run below: ideal source) | iq_spacing <= 4 deg, iq_duty <= 3 % |
| counter | counter bench (benches/counter_check.py) | counter_count <= 0 counts, counter_clear <= 0 flops |
| residue, ta | residue and TA bench (benches/ta_pedestal.py, the design review's R4 run), 1600 MHz, trim 8, half the pedestal's step cancelled | no locked row: judged against the design review's R4 (drop of v(C_A) on its line to 2 %, TIN's edges <= 20 ps, pedestal 80..100 ps) and against the corners' runs (failure note "residue and ta: the R4 run misses TIN's edges, the pedestal's spread and the 2 % line") |
| ta | ta bench (benches/ta.py), the TA alone on its extracted layout, 1600 MHz, trim 8 | ta_inl <= 0.75 LSB |

The TDC bench (bias, counter, residue and ta; 30..40 minutes a run) was not run at the
crossings. The bias block has no row of its own; its own deck (benches/bias.sp) was run as well,
in copies with each crossing's model sections, temperature and supplies, as its header describes
for other corners, because its output current explains figures below.

## How each run was made

Each crossing ran in its own copy of the tree (`git archive <commit> | tar -x -C
build/crossings/<crossing>`), so that no two runs share a run folder and no run writes into
another run's folder under build/. The dco, div and TA runs are of commit 75c64a7; the counter
runs of commit 00283ce (the counter's msb port). At most two ngspice runs went at once, on a
machine that other runs shared; seconds are wall-clock under that load.

Where `signoff sim` can set what a crossing needs (`--at` sets temperature, vdd and the vcc
parameter), it was used; `--samples 0 -j 1` leaves the mismatch rows out:

    # crossing 1
    signoff sim signoff/skaqpll.toml BENCH --corner slow --at temp=-40 --samples 0 -j 1
    # crossing 2
    signoff sim signoff/skaqpll.toml BENCH --corner fast --at temp=125 --at vdd=1.14 \
        --at vcc=2.375 --samples 0 -j 1

`--at` cannot move the process or the res, cap and HBT corners, so crossings 3 and 4 ran the
bench script itself, whose corner (outside signoff) is SKAQPLL_CORNER with any SIGNOFF_<KEY>
in place of the corner's value (benches/spice.py):

    # crossing 3
    SKAQPLL_CORNER=slow SIGNOFF_TEMP=-40 SIGNOFF_VDD=1.14 SIGNOFF_VCC=2.375 SIGNOFF_RES=bcs \
        SIGNOFF_CAP=bcs SIGNOFF_HBT=wcs SIGNOFF_PROCESS=ss python3 benches/BENCH.py
    # crossing 4
    SKAQPLL_CORNER=fast SIGNOFF_TEMP=125 SIGNOFF_VDD=1.26 SIGNOFF_VCC=2.625 SIGNOFF_RES=wcs \
        SIGNOFF_CAP=wcs SIGNOFF_HBT=bcs SIGNOFF_PROCESS=ff python3 benches/BENCH.py

The residue and TA bench is not a signoff bench; it ran the same way at every crossing, with
`--corner slow` (crossings 1 and 3) or `--corner fast` (2 and 4) and the SIGNOFF_ variables of
that crossing (for crossing 1 only SIGNOFF_TEMP=-40). The bench scripts choose their clock
and time steps by the corner's name: the counter ran at slow's 2.2 GHz at crossings 1 and 3 and
at fast's 3.0 GHz at crossings 2 and 4; the dco bench took slow's or fast's rough periods alike.
Each run's header was read back to check its model sections, temperature and supplies.

The ta bench ran on commit 1e1b9a4, on the TA's extracted layout. In one copy of the tree
(`git archive 1e1b9a4`), `make layout extract` drew the TA (build/layout/ta.gds) and extracted
it (build/extracted/ta_merged.spice: Magic's extraction by `signoff extract`, its 1045 MOS
instances merged to 181, 961 wire capacitors); that tree was then copied once for each
crossing, and each crossing ran in its own copy and run folder. The bench runs two ngspice decks
side by side, so the crossings ran one after another. Crossings 1 and 2 ran under `signoff
sim`, which gives the bench the extracted netlist (the configuration's `extracted` entry):

    # crossing 1
    signoff sim signoff/ta.toml ta --corner slow --at temp=-40 --at fcnt_mhz=1600 --samples 0 -j 1
    # crossing 2
    signoff sim signoff/ta.toml ta --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375 \
        --at fcnt_mhz=1600 --samples 0 -j 1

Outside signoff the bench writes its netlist from the schematic (blocks/ta.sp), so
SKAQPLL_CORNER and the SIGNOFF_<KEY> variables alone would not simulate the extracted TA.
Crossings 3 and 4 therefore ran the bench script with the three variables that `signoff sim`
sets as well: SIGNOFF_DIR a run folder of its own (RUN), SIGNOFF_HEADER a header written in the
form of signoff's (the crossing's MOS, resistor, capacitor and HBT sections, the diode section
of its MOS process, .temp and the vdd, vcc and fcnt_mhz parameters) and SIGNOFF_NETLIST a copy
of build/extracted/ta_merged.spice:

    # crossing 3
    SIGNOFF_DIR=RUN SIGNOFF_HEADER=RUN/header.spice SIGNOFF_NETLIST=RUN/cells.spice \
        SIGNOFF_FCNT_MHZ=1600 SKAQPLL_CORNER=slow SIGNOFF_TEMP=-40 SIGNOFF_VDD=1.14 \
        SIGNOFF_VCC=2.375 SIGNOFF_RES=bcs SIGNOFF_CAP=bcs SIGNOFF_HBT=wcs SIGNOFF_PROCESS=ss \
        python3 benches/ta.py
    # crossing 4
    SIGNOFF_DIR=RUN SIGNOFF_HEADER=RUN/header.spice SIGNOFF_NETLIST=RUN/cells.spice \
        SIGNOFF_FCNT_MHZ=1600 SKAQPLL_CORNER=fast SIGNOFF_TEMP=125 SIGNOFF_VDD=1.26 \
        SIGNOFF_VCC=2.625 SIGNOFF_RES=wcs SIGNOFF_CAP=wcs SIGNOFF_HBT=bcs SIGNOFF_PROCESS=ff \
        python3 benches/ta.py

Every run's decks were read back: each includes its crossing's header (model sections,
temperature, supplies) and the extracted netlist, not blocks/ta.sp. Other runs (the loop
bench's) shared the machine from crossing 2 on; seconds are wall-clock under that load.

The diagnostics named below ran in folders of their own: build/crossings/x1/diag_start (the dco
bench's start-up deck run to 40 ns), x1b (a tree with the dco bench's start-up run at 20 ns),
x1/diag_ta and x1c (the residue and TA bench's operating point, and the whole bench with
`option rshunt=1e12`), x2/diag_ta and x4/diag_ta (the TA's comparator nodes over 45 ns), and
x1/biasrun (the bias deck's copies).

## Figures

"met" and "missed" hold a figure against the row's limit; "no figure" gives the reason from the
log. Seconds are the whole run's.

### dco bench (bias, dac, dco)

| figure | limit | 1 slow and cold | 2 fast, hot, low supply | 3 slow MOS, fast passives | 4 fast MOS, slow passives |
|---|---|---|---|---|---|
| fmin_mhz | <= 3200 | no figure | 2695.1 met | 2474.4 met | 1871.3 met |
| fmax_mhz | >= 4000 | no figure | 6707.9 met | 5985.8 met | 5447.5 met |
| overlap_min_pct | >= 20 | no figure | 65.6 met | 61.8 met | 59.9 met |
| vce_margin_v | >= 0 | no figure | 0.172 met | 0.330 met | 0.163 met |
| band_step_max_pct | | | 3.07 | 2.99 | 4.11 |
| dac_span_margin_est_pct (R5, an estimate) | | | +4.14 | +1.88 | -0.20 |
| startup_ns | | | 2.72 | 3.60 | 2.02 |
| power_mw (dco and dac, 4.0 GHz setting) | | | 22.8 | 13.1 | 22.0 |
| seconds | | 23 (stopped) | 934 | 1066 | 1308 |

Crossing 1: the bench stopped in its start-up run, "only 4 settled crossings, 6 needed": the
10 ns run holds 19 cycles of ~490 ps, the swing droops for ~8 ns while the bias block's core
comes on late, and the bench's 1 % settling rule leaves 4 cycles (failure note "dco bench: no figure at slow and cold; the top bands' overlap at the limit"). A copy of
the tree with the start-up run lengthened to 20 ns (a diagnostic, not the bench) stopped later
at one point's operating point (band 4, code 0); its other 63 points give band 0 at code 0
1750 MHz, band 31 at code 1023 4806 MHz, least overlap 19.99 % at bands 30 and 31 (the row's
limit is 20 %) and a V_CE margin of 0.346 V. The dco rows at this crossing therefore stand
without a bench figure, and the one diagnostic figure for the overlap sits at the limit.

Crossing 4's largest band step, 4.11 %, is over the design review's DR7 aim of 3.6 %, and its
estimated DAC span margin is negative (the R5 estimate; failure note "dco: the DAC span misses the design review's need at slow (estimate)" at slow). Both are
figures without a locked row.

### div bench (div, c2c), 4.0 GHz in

These runs are of the div bench as it was then: the divider clocked by an ideal differential
source of exactly 50 % duty through 250 ohm. The bench now clocks the divider from the ring,
with the band and DAC code nearest 4.0 GHz set only for the three locked corners; the
crossings were not run again with it.

| figure | limit | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| iq_err_deg | <= 4 | 0.0018 met | 0.00079 met | 0.0030 met | 0.0010 met |
| duty_err_pct | <= 3 | 0.00013 met | 0.00004 met | 0.00050 met | 0.00009 met |
| ckc_duty_err_pct (no row) | | 3.30 | 0.10 | 1.43 | 0.11 |
| swing_mv | | 289 | 489 | 332 | 467 |
| power_mw (div and both c2c) | | 3.73 | 7.40 | 4.72 | 7.19 |
| seconds | | 55 | 57 | 59 | 54 |

The divider holds at every crossing. CKC's duty error at crossing 1 is the c2c's known slow,
cold case (failure note "div: the c2c runs out of speed at slow transistors and -40 C"); it has no row.

### counter bench

| figure | limit | 1 (2.2 GHz) | 2 (3.0 GHz) | 3 (2.2 GHz) | 4 (3.0 GHz) |
|---|---|---|---|---|---|
| count_err_max | <= 0 | 0 met | 0 met | 0 met | 0 met |
| clear_high_bits | <= 0 | 0 met | 0 met | 0 met | 0 met |
| release_margin_ns (pre's fall to REF) | | 1.49 | 3.79 | 1.50 | 3.85 |
| cnt_r_setup_ns | | 4.65 | 4.79 | 4.65 | 4.83 |
| ckr_tcq_ps (CKC to CKR) | | 471 | 321 | 468 | 278 |
| power_mw (vdd) | | 2.39 | 3.43 | 2.36 | 4.36 |
| seconds | | 315 | 429 | 292 | 425 |

The count is exact and the clear holds at every crossing, at slow's 2.2 GHz in the cold and
at fast's 3.0 GHz at 125 C (vdd 1.14 V at crossing 2), from the start state that once ran the count
backwards; msb_period_ckc read 64 in every run. The same bench on commit 75c64a7 (before the
msb port) gave the same counts and clear (0 and 0 at all four crossings) in 264..412 s.

### residue and TA bench (residue, ta), 1600 MHz, trim 8

| figure | aim | 1 slow and cold | 2 fast, hot, low supply | 3 slow MOS, fast passives | 4 fast MOS, slow passives |
|---|---|---|---|---|---|
| gain | (8 at trim 8) | no figure | 0.006 broken | 9.01 | 0.005 broken |
| t0_ps (t_x on the line at rs = 0) | | | 217 | 818 | 262 |
| x_seam_ps | | | -1 | -213 | 1 |
| a_lin_pct | <= 2 | | 40.1 missed | 18.0 missed | 54.6 missed |
| tin_edge_ps | <= 20 | | 36.6 missed | 41.8 missed | 34.2 missed |
| pedestal_ps | 80..100 | | 98.6 | 94.6 | 110.8 missed |
| ped_ps | | | 91.1 | 113.2 | 80.6 |
| dv_ckr_mv | > 0 | | 4.6 | 1.1 | -5.3 missed |
| seconds | | 14 (stopped) | 379 | 421 | 473 |

The aims are the design review's R4, except dv_ckr > 0 (v(C_B) above v(C_A) at CKR: no crossing
before CKR), which is the bench's own reading, and the gain of 8 at trim 8, which is the TA's
design (its header).

Crossing 1: the bench's operating point failed ("Transient op failed, timestep too small", every
node NaN; failure note "residue and TA bench: the operating point fails at slow and cold"). A copy with `option rshunt=1e12` added (a diagnostic, not the
bench) ran: gain 9.24, t0 1038 ps, x_seam -276 ps, line 18.6 %, TIN's edge 44.6 ps, pedestal
99.5 ps, dv_ckr +0.5 mV, 414 s: the TA works there as at crossing 3.

Crossings 2 and 4: the TA breaks. cmp rises a fixed 216 ps (2) or 263 ps (4) after CKR in
every cycle, whatever the residue, including cycles with v(C_B) 200 mV above v(C_A): the
comparator fires on its release, as failure note "ta: with the pedestal cancelled in full the comparator fired on its release" found at slow, here because the clamp holds
out at the read-out inverter's threshold with fast transistors at 125 C (failure note "ta: the comparator fires on its release at fast transistors and 125 C"). The
bench printed these figures and exited 0 at the commit run; it now exits non-zero on a
crossing gain of 1 or less (a TA that does not stretch), after printing its figures.

At crossings 1 (diagnostic) and 3 the TA has its gain, but its line and TIN's edges miss R4's
aims by more than at the corners (failure note "residue and ta: the R4 run misses TIN's edges, the pedestal's spread and the 2 % line": 4.0 % tt, 13.7 % slow, 7.4 % fast; TIN's
edges 26..57 ps), and the first ~40 ps past the seam read the comparator's start (note "ta: with the pedestal cancelled in full the comparator fired on its release").

### ta bench (ta), the extracted TA, 1600 MHz, trim 8

From the TA's extracted layout (commit 1e1b9a4), outside signoff; the residue former, the bias
block and the kit gates around the TA are schematics. p is the pedestal, the narrowest TIN
behind the counter's own REF retimer, where the sweep starts (the seam); PED is the residue
former's PED in the seam's deck; t_seam is the crossing (cmp's rise after CKR) at the seam, the
comparator's delay at the smallest residue; t0 is the least-squares line's crossing at the seam.

| figure | limit | 1 slow and cold | 2 fast, hot, low supply | 3 slow MOS, fast passives | 4 fast MOS, slow passives |
|---|---|---|---|---|---|
| inl_lsb | <= 0.75 | 1.158 missed | 0.618 met | no figure | 0.593 met |
| inl_at_lsb (past the seam) | | 2.01 | 1.66 | | 1.74 |
| gain (endpoint line) | | 9.12 | 8.04 | | 8.15 |
| gain_lsq | | 7.86 | 7.42 | | 7.55 |
| t0_ps | | 1561 | 778 | | 841 |
| t_seam_ps | | 645 | 361 | | 434 |
| crossing at p + Tc, ps after CKR | | 6561 | 5470 | | 5603 |
| p (tin_seam_ps) | | 94.5 | 73.3 | | 65.1 |
| ped_ps | | 121.3 | 92.0 | | 81.5 |
| floor_ps | | 0 | 0 | | 0 |
| seconds | | 217 | 260 | 20 (stopped) | 249 |

Crossing 1 misses ta_inl by more than the slow corner does (1.025 LSB at slow and 1600 MHz,
failure note "ta_inl: the second and third attempts on the extracted TA"): the same steep
stretch past the seam, here 22 ps for each ps of TIN over its first 52 ps (645 ps at p = 94.5 ps,
1787 ps at 146.3 ps), against an endpoint gain of 9.1. Crossings 2 and 4 meet the row, under the
fast corner's 0.710 LSB; their steep stretch is 14 ps/ps over the first 45 ps of TIN (361 to
1009 ps, and 434 to 1070 ps).

Crossing 3: the bench stopped on its first pedestal deck after 20 s, "ngspice failed on
.../ta_00_ped1.sp (exit 0): Error: Transient op failed, timestep too small; Error: The operating
point could not be simulated successfully." (gmin and source stepping failed, every node NaN).
That deck alone, in the same copy (diagnostics, not the bench), converges with crossing 1's
passives (res and cap wcs) and with res wcs and cap bcs; it fails with res bcs and cap wcs, and
fails as well with the schematic TA (blocks/ta.sp) in place of the extracted one; it converges
with `.option rshunt=1e12` in the header. The bcs resistors at ss and -40 C stop the pedestal
deck's operating point, the schematic TA's too; the node was not isolated. (The residue and TA
bench's operating point failed at crossing 1 and converged at crossing 3, failure note "residue
and TA bench: the operating point fails at slow and cold".) The whole bench with that option in
the header (a diagnostic, not the bench; 275 s) read inl_lsb 1.165 at 1.75 LSB, gain 8.93,
gain_lsq 7.66, t0 1451 ps, t_seam 558 ps, the crossing at p + Tc 6350 ps, p 87.8 ps, PED 115.4
ps. The same diagnostic at crossing 1 (res and cap wcs, 290 s) read inl_lsb 1.168, gain 9.13,
t_seam 652 ps, p 94.5 ps and PED 121.1 ps against the bench's 1.158, 9.12, 645 ps, 94.5 ps and
121.3 ps there: the option moves the figures by about 0.01 LSB.

The comparator did not fire on its release at any crossing (crossing 3 in the diagnostic). In
the bench's lead-in deck (CKR 0.8 ns after REF, TIN 412..584 ps: a large residue, v(C_B) well
above v(C_A) when the comparator is released) cmp stayed under 5 mV up to the deck's end,
0.38..0.42 ns after CKR, where the former comparator fired at 216 ps (crossing 2) and 263 ps
(crossing 4) after CKR whatever the residue (failure note "ta: the comparator fires on its
release at fast transistors and 125 C"). Every sweep deck's crossing rises with TIN, from
t_seam to 5.5..6.6 ns at p + Tc. At crossings 2 and 4 only the seam's decks, with TIN within
4 ps of p, saw cmp rise within 0.42 ns of CKR, at 345..405 ps, later for a wider TIN. The
block's comparator is its third start (failure note "ta: the comparator's third start", whose
residue and TA bench runs at crossings 2 and 4, schematic, did not fire on release either).

### bias deck (benches/bias.sp, copies at the corners and at each crossing)

| figure | tt | slow | fast | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| ib_dac_ua (each output, design 50) | 50.0 | 55.2 | 49.4 | 37.1 | 71.0 | 49.1 | 55.2 |
| en_startup_ns | 350 | 333 | 410 | 345 | 381 | 332 | 365 |
| power_mw | 0.43 | 0.45 | 0.45 | 0.31 | 0.58 | 0.40 | 0.50 |

Each run took about 5 s. The corners hold the output within -1..+10 %: each pairs the beta
multiplier's temperature with the rppd corner that moves its current the other way (its header).
Crossings 1 and 2 pair them the same way and move it -26 % and +42 %. Every block fed from it
sees that: the TA's currents, the divider's tail, the DAC's input.

## What was not run

- The TDC bench at any crossing (30..40 minutes a run).
- At the first runs the dco bench gave no figure at crossing 1; the figures there are a
  diagnostic copy's (note "dco bench: no figure at slow and cold; the top bands' overlap at the
  limit"); the bench's own figures since are in the next section.
- No mismatch samples at any crossing.
- The loop, model and logic benches: they are not a block's shortest bench.
- The ta bench at 2000 MHz (ta_inl's other counter clock) at any crossing; at crossing 3 it gave
  no figure (its pedestal deck's operating point), and the figures there are a diagnostic's.

## Runs after the first mends

The three breaks above were taken up after these runs, and the benches ran again at the same
crossings (schematic, outside signoff): the dco bench's and the residue and TA bench's operating points are mended; the TA's comparator mend was not kept.

- dco bench at crossing 1 (`signoff sim signoff/skaqpll.toml dco --corner slow --at temp=-40
  --samples 0 -j 1`, 33 minutes), with the bench's start-up run now 36 of the corner's band-0
  cycles instead of 10 ns, and a point whose operating point fails started from its nearest
  same-code neighbour's end state (three points: band 2 at code 1023, bands 4 and 15 at code 0;
  figure `ic_start_points`): fmin 1750.2 MHz, fmax 4966.7 MHz, least overlap 53.53 %, K_D
  0.311 MHz a code; every dco row met. The DAC span's drift estimate there is 4.85 % (margin
  -9.5 %, an estimate; failure note "the DAC span misses the design review's need at slow").
  The diagnostic copy's 19.99 % overlap above did not come back (the top bands' code-1023 ends
  read 150..160 MHz higher on the same blocks; that copy's tree was not kept, so the
  difference is not explained).
- residue and TA bench at crossings 2 and 4, with the TA's comparator start remade (its clamp
  on the read-out inverter's own curve, held there through the reset, the feedback device
  gated from cmp; failure note "ta: the comparator fires on its release at fast transistors
  and 125 C"): gain 6.74 (crossing 2) and 7.19 (crossing 4), no flat zone past the seam; the
  line's drop still 39.9 % and 53.8 % against R4's 2 %. This comparator was not kept in the
  block: it lengthened the comparator's delay at slow by about 1 ns, and the model's cold start
  at FCW 33 at slow then never locked (same note). With the block as committed, crossings 2
  and 4 still break as above.
- residue and TA bench at crossing 1 (`SKAQPLL_CORNER=slow SIGNOFF_TEMP=-40 python3
  benches/ta_pedestal.py --corner slow`, 950 s), with C_A and C_B preset by .ic (the node with
  no DC path at the operating point: failure note "residue and TA bench: the operating point
  fails at slow and cold"): the bench gives its figures, as the rshunt diagnostic did: gain
  9.28, t0 1029 ps, x_seam -268 ps, drop off its line 18.7 % (R4: 2 %), TIN's edge 44.6 ps
  (20), pedestal 99.6 ps, PED 118.1 ps, dv_ckr +0.49 mV. With the comparator start that was
  not kept the same run stopped on a top residue crossing after the bench's pre.


## What stands open

- ta at crossings 2 and 4: closed for the comparator. The former comparator fired on its release
  there (note "ta: the comparator fires on its release at fast transistors and 125 C"). Its third
  start, in the block since, did not: the residue and TA bench at both crossings (schematic,
  gains 8.30 and 8.45; note "ta: the comparator's third start") and the ta bench on the extracted
  TA (section "ta bench (ta), the extracted TA").
- ta_inl at crossing 1: 1.158 LSB against 0.75 on the extracted TA (notes "ta_inl: the extracted
  TA misses by two, its floor and a steep stretch past the seam" and "ta_inl: the second and
  third attempts on the extracted TA").
- The ta bench at crossing 3: its pedestal deck's operating point fails (bcs resistors at ss and
  -40 C, on the schematic TA too); a diagnostic with `.option rshunt=1e12` reads 1.165 LSB.
- The residue and TA bench's line at every crossing (R4's 2 %), as at the corners.

No block or bench was changed for the first runs; the mends are those of the section above,
each named in its note. The specification asks that such a case be kept as a row or listed.
