# CI time

ngspice here spends about 8 us on one evaluation of a PSP transistor (the kit's MOS model,
loaded through OSDI): a ring of 202 inverter devices ran 10 ns in 12 s, 3.2 Newton iterations a
time point, 92 % of it loading the devices. Bench time therefore goes with the number of MOS
devices times the simulated time. `signoff run` starts its runs in the order of the rows (the
specification's first, then the project's), eight at a time on this machine's eight cores, so
a long bench whose rows come late starts late. The loop bench runs two ngspice processes side
by side (the settling and transistor runs), so CI's load is about nine on eight cores.

Figures below are wall-clock seconds measured with the machine fully loaded (CI's own run, or
block runs made outside signoff while other runs filled the cores); "runs" is what `signoff run`
starts for the bench's rows.

| bench | runs | what one run simulates | MOS devices | measured | minutes a run | in CI |
|---|---|---|---|---|---|---|
| dco | 3 | start-up, then ~70 points (32 bands at codes 0 and 1023, the channel bands' span, K_D, drift, V_CE), 50 steps a DCO cycle at each corner's own period | ~150 (bias, dac, dco, div, 2 c2c; ~60 HBT) | 17.3 s a point (tt), 22.7 (slow), 19.2 (fast) in CI | 20..27 | yes |
| div | 33 (3 corners + 30 samples at tt, the locked row's ten among them) | an operating point, then 18 ns of the ring (bias, dac, dco) clocking the divider at 4.0 GHz | ~150 | 31 runs at tt in 285 s wall and 35 CPU-minutes on eight cores (signoff sim) | about 1.1 CPU-minutes | yes |
| counter | 3 | six reference cycles at the corner's fastest counter clock (tt 2.0, slow 2.2, fast 3.0 GHz) and a clear | 736 | 311 s (tt), 293 (slow), 400 (fast) | 5..7 | yes |
| counter, ten mismatch samples | 10 | as above at tt | 736 | 270..346 s each | 5..6 | no: 50 CPU-minutes; the nominal runs and the 128-state walk read the same count, though not under mismatch (pending `counter_count_mismatch_ci`) |
| tdc | 19 (3 corners x 1600, 1650 and 2000 MHz + 10 samples at 1600) | a lead-in deck (operating point, one reference cycle, 10 ns) and twelve decks of one residue each, started from its end state and stopped when CKT rises (3.2..9 ns each; four at trim 16, eight at the judged trim), three side by side | ~900 (bias, counter 736, residue, ta) | outside signoff with five to seven other ngspice processes on the cores: 241 s wall and 372 s of CPU (tt, 1600 MHz), 265 s wall (fast, 2000 MHz); lead-in deck 52..117 s, a residue's deck 15..43 s | 4..4.5 (6..7 CPU-minutes) | yes |
| loop | 3 | fit: the dco points (with the reset band's) side by side with the transistor TDC by the tdc bench's short method at trim 8 (a lead-in deck and 8..11 residue decks, two at a time); then side by side the settling run 0.6 us (behavioural oscillator, dividers and fitted counter; transistor residue former, TA and bias; REF's 3 LSB phase step at its eighth edge after the release) and, one after the other, the start-up runs of the analog chain (60 ns), the transistor run's pilot (the whole transistor deck for about 27 ns: 14 ns after its second REF edge) and the transistor run (153 ns, ~1100 PSP); the model from the settling run's start (seconds) | see the runs | in this step's CI run (wall seconds, tt / slow / fast): fit 340 / 422 / 397 (its TDC part 317 / 241 / ~300), start-up 217 / 214 / 267, pilot 608 / 583 / 648, transistor run 2064 / 2043 / 2515, settling run 2890 / 2841 / 3430 beside them; outside signoff at tt with two other workers on the cores: fit 196 s, start-up 122 s, pilot 261 s, transistor run 1829 s, settling run 2212 s | 57 / 55 / 64 in CI (the chain of fit, start-up, pilot and transistor run) | yes |
| model | 3 | 17 oscillator points (two reference bands at codes 0, 512, 1023, bands 0 and 31, the band and code expected nearest each channel), the DAC's code table (1024-point DC sweep), two 71-cycle ISF transients at T/200, .noise, four drift points, in two lanes; beside them from the start the transistor TDC by the tdc bench's short method at 1600 MHz (a lead-in deck and 12..15 residue decks of 3.3..8.6 ns, two at a time; the TA alone at trim 16 before it); then the model: up to four ngspice processes | ~150 + ~900 (TDC) | in CI (wall seconds of each part, tt / slow / fast): oscillator 413 / 489 / 326, DAC 119 / 48 / 94, TA 57 / 55 / 49, ISF 203 / 232 / 176, .noise 29 / 33 / 17, drift 101 / 104 / 79, model 7 / 5 / 4; the three runs ended 14..22 minutes into the spec group | 15..16 in CI (6..8.5 with the cores less loaded), both before the TDC lane; with it, outside signoff and two other workers' runs on the cores: 280 / 291 / 322 s wall (tt / slow / fast), the TDC lane 201 / 175 / 204 s beside the oscillator's 201 / 250 / 257 s; in CI 620 / 659 / 533 s wall (10..11 minutes) | yes |
| logic | 1 | 54,600 CKR edges of the RTL in Icarus through cocotb, the reset test | none | 72..92 s | 1..2 | yes |
| fault logic_trim_step_late | 1 | the logic bench on the patched copy | none | about 90 s | 1..2 | yes |
| fault dac_bit6_half_weight | 3 | the model bench on the patched copy, at every corner after the spec group | ~150 + ~900 (TDC) | 372..420 s a corner outside signoff before the TDC lane; with it 334 s at slow | about 7 (three corners side by side, up to twelve processes with the TDC lanes) | yes |

This step's CI run (`.ci/run` in a clean clone, empty HOME): `signoff run`'s spec group took
3715 s and its fault check 450 s (the circuit fault's three model runs side by side, about 7
minutes; the logic fault's patch did not apply to the logic as changed in this step and was
made again after the run, its logic bench on the patched copy taking 85 s); the whole
`.ci/run` 70.4 minutes, with the loop bench the longest pole (its runs start early, since the
rows ahead of its own use short or absent benches). The run again with the patch made anew and
the pending list as it stands (a clean clone, empty HOME, the machine otherwise idle): spec
group 3270 s, fault check 328 s (both faults caught), the whole `.ci/run` 60.7 minutes, SIGNOFF
OPEN. The run before it (the previous step):
spec group 3859 s, fault check 99 s, about 68 minutes.
A partial run of the same step with the tdc bench still in the configuration was stopped after
its trim-16 transients (516..686 s each): at an estimated 30..40 minutes a run its 16 runs would have taken
the whole run past CI's 120-minute limit, which is why the tdc bench stands out of CI for now.
Before it can return its run must come down to about a third: the 736-device counter dominates
it (a lighter count for the tdc bench is not an option: the rows judge the transistor counter),
so the candidates are fewer simulated cycles (one transient instead of two, the trim predicted
from the walk itself) and a shorter warm-up. The solver's tolerances are no lever: three reference cycles of
the tdc bench's trim-16 deck at tt (2000 MHz, 43 ns, the machine loaded) ran 302 s as the bench
has it, 291 s with reltol 3e-3 and 299 s with trtol 21 (3287, 3176 and 3176 time points):
the steps are set by the edges of a counter clocked at 2 GHz, not by the truncation error; the
counter bench, whose steps are capped at a fiftieth of the CKC period, ran 315, 323 and 318 s
with the same three settings.

The next step's CI run (`.ci/run` in a clean clone of e9f6547, empty HOME): SIGNOFF OPEN, both
faults caught (fault check 483 s), the whole `.ci/run` 97 minutes (5841 s), over the 75-minute
aim of R9 and under the 120-minute limit. The same loop decks ran about 40 % longer than in the
run before (tt / slow / fast: settling run 3032 / 3116 / 3170 s against 2121 / 2141 / 2147,
transistor run 2843 / 2830 / 3223 s against 2121 / 2095 / 2379, offset and start-up 1062 / 1031
/ 1071 s against 813 / 782 / 837), and the loop's fit about twice as long (618 / 676 / 561 s
against 302 / 333 / 306: the dco bench's start-up run is now 36 of the corner's band-0 cycles,
16.5..20 ns, where it was 10 ns). One ngspice run outside CI (a TA design run, one process)
shared the machine for most of this CI run, and a second (the residue and TA bench at slow and
cold, 950 s) at its start; how much of the 40 % they account for was not measured. The model
bench took 961 / 911 / 660 s wall (tt / slow / fast).

This step (the TDC at the seam and the time-out): the tdc bench is back in `signoff run`. A run is
a lead-in deck (operating point by source stepping, one reference cycle) and one deck a residue,
started from the lead-in's end state and stopped once CKT rises, three side by side: 12 residues
of 3.2..9 ns simulated each (about 7 reference cycles in all, against 33.8 for the former walk).
Outside signoff, with five to seven other ngspice processes on the cores: 241 s wall and 372 s
of CPU at tt, 1600 MHz; 239..265 s wall at fast, 2000 MHz (one of them with the rule's second
trim, 20 decks). The locked rows put the tdc bench's 19 runs (6 at the corners, 10 samples, 3
at 1650 MHz after the locked rows) and the div bench's 13 ahead of the loop bench's 3 in
`signoff run`'s order, so the loop bench, the longest pole, starts later than before: a
schedule of the measured CPU minutes (eight threads, eight cores shared; it reads the step
before's CI as 100 minutes against the 97 measured) put this step's CI at 98..114 minutes for a
loop chain of 65..81 minutes, over R9's 75.

The first CI run of this step (`.ci/run` in a clean clone of 5a62a9b, empty HOME; runs outside
CI shared the machine for about 20 of its minutes, up to six ngspice processes): 80 minutes (4806 s), spec group 4244 s, fault check 524 s, SIGNOFF FAIL on the
DAC fault (failure note "dco: points started from an operating point at their code; a drift
point's failed in the DAC fault's copy": that change is reverted). Its tdc runs took 150..295 s
each under CI's load (the lead-in deck 27..79 s; one mismatch sample's lead-in failed its
operating point in 39 s, mended since), and the loop bench's three runs started 16 minutes in,
behind the tdc and div runs, with its fit at 226 s (tt) where the CI run before read 618 s.

The second CI run of this step (`.ci/run` in a clean clone of 592190e, empty HOME, the machine
otherwise idle; the dco bench's change reverted, the tdc bench's lead-in deck with rshunt): 81
minutes (4874 s), spec group 4409 s, fault check 403 s (both faults caught), SIGNOFF OPEN; over
R9's 75 minutes by 6, the loop bench's chain the longest pole.

The step after (the model on the corner's transistor TDC): the model bench measures the TDC by
the tdc bench's short method at 1600 MHz as a third lane (up to four ngspice processes a run);
the loop bench is as before. Its CI run (`.ci/run` in a clean clone of 952baea, empty HOME; one
Python process of an analysis of earlier loop waveforms shared the machine for the first 22
minutes): 79 minutes, spec group 4329 s, fault check 366 s (both faults caught; the DAC fault's
three model runs side by side with their TDC lanes), SIGNOFF OPEN, pytest 701 passed. The model
bench's runs took 620 / 659 / 533 s wall (tt / slow / fast; the TDC lane 397 / 343 / 335 s
beside the oscillator's 436 / 571 / 436 s, ISF 236 / 221 / 166 s, DAC 107 / 58 / 102 s, drift
109 / 113 / 118 s, the model 13 / 17 / 11 s), within their 30-minute limit. The loop bench's
parts: fit and TA alone 310 / 415 / 372 s, offset and start-up 894 / 844 / 895 s, settling run
1911 / 1876 / 1965 s and transistor run 1991 / 2130 / 2189 s of ngspice analysis; still the
longest pole, over R9's 75 minutes by 4.

The step after (the loop's figures in lock): the loop bench's offset run and TA-alone run gave
way to the TDC fit (f0 and the model's TDC from it), the transistor run gained a pilot (the whole
deck for ~27 ns) that places its first REF edge, and the settling run its reference phase step
(no time added). Its CI run (`.ci/run` in a clean clone of 90c8caf, empty HOME, the machine
otherwise idle): 85 minutes, spec group 4698 s, fault check 424 s (both faults caught), SIGNOFF
OPEN, pytest 715 passed. The loop bench started about 15 minutes in, behind the tdc and div
runs, and its chain ran 57 / 55 / 64 minutes (tt / slow / fast): in CI the pilot took 583..648
s against 261 s outside (at tt 603 s of ngspice analysis, 543 s of it the transient of 27 ns,
20 s a ns against the transistor run's 13), and fast's
transistor run 2515 s against 1928 s outside. Over R9's 75 minutes by 10 (pending `ci_time`);
the start-up runs begun beside the TDC fit (they need only the dco fit) and a shorter pilot are
the next cuts to measure.

## The TA drawn (R18 to R23)

This step's CI run (`.ci/run` in a clean clone of 3cd9dda, empty HOME, the machine otherwise
idle): 87 minutes wall (86 by its own line) and 592 CPU-minutes (user 589, sys 3; read from `time make test`, since the run's own CPU line printed 0: `times` in a pipe reports its subshell, mended since), SIGNOFF OPEN on
both configurations, the layout fault and both circuit and logic faults caught. `make signoff`
now runs the drawn TA's configuration first, alone (failure note "ta bench: its runs did not
finish beside the whole IP's sign-off"): DRC 40 s, LVS and extraction 4 s each, the six ta bench
runs side by side (two ngspice processes each, twelve on the eight cores) 381..445 s each, the
layout fault 3 s; about 8.5 minutes in all. Then the whole IP's: spec group 4222 s, fault check
484 s.

The loop bench's fit now measures trim 16 at four residues before the rule's trim (15 decks at
tt and slow, 12 at fast, against 8..11), and the start-up runs go beside it, once the dco fit
has given band and code (they took 115..155 s of the fit's 370..440 s outside signoff). Its parts
in this CI run (wall seconds, tt / slow / fast): fit 565 / 681 / 637 (its TDC part 431 / 379 / 388, and beside it the start-up runs 184 / 191 / 217), pilot 611 / 593 / 681, transistor run 1830 / 1788 / 2002, settling run 2503 / 2566 / 2683 beside them; the model bench 581 / 613 / 543, the tdc bench 312..352 s a run where it got past the seam. The loop bench started about
13 minutes into the spec group, behind the tdc and div runs (signoff's order of the locked
rows), and its chain (fit, pilot, transistor run) is again the longest pole.

Over R9's and R22's 75 minutes by 12: the loop bench's chain at fast (fit, pilot and transistor run, 55 minutes) starts 13 minutes into the spec group, and the ta configuration's 8.5 minutes and the builds and tests (about 3) come before the spec group. Without the pilot (R22's forced band, code and trim acting from reset, not built in this step) about 11 minutes would come off the chain.

CPU-minutes: a later machine with two cores, where CI's 120-minute limit leaves about 240
CPU-minutes, would need 592, about 300 minutes of wall. The largest shares, from the runs above: the loop bench's three
settling runs (about 3 x 40 CPU-minutes) and transistor runs with their pilots (about 3 x 40),
the tdc bench's 19 runs (about 19 x 6), the dco bench (3 x 20..27), the model bench's three runs
and the DAC fault's three (about 6 x 12), the ta bench (6 x 13). Cuts not yet made, each with
what it would save: the forced band, code and trim acting from reset, so the transistor run
needs no pilot (3 x 7..10 CPU-minutes, and as much wall on the chain); the tdc bench's ten
mismatch samples at one counter clock left to the samples that get past the seam (until R11 is
mended nine of ten stop there: about 60 CPU-minutes); the settling run's hold shortened from 32
to 16 cycles where lock_err's 32-cycle window allows (about 3 x 8 CPU-minutes; not allowed while
the row reads 32 cycles). Even with all three the run stays over 240 CPU-minutes; the loop's
transistor run (about 1100 PSP devices for 150 ns) is the floor.

The last CI run of this step (`.ci/run` in a clean clone of 2ef9170, empty HOME, the machine
otherwise idle; the same decks as the run above but for the tdc bench's mend of the rule's
replay, failure note "tdc: the rule's replay moved the trim twice and the bench stopped on a trim
it had not run"): 49 minutes wall and 324 CPU-minutes (user 322, sys 2, the run's own line),
SIGNOFF OPEN on both configurations, all three faults caught, every figure the runs share with
the run above the same. The ta configuration took about 4 minutes (DRC 15 s, LVS and extraction
2 s each, the six ta bench runs 163..191 s each, spec group 194 s), then the whole IP's spec
group 2534 s and its fault check 241 s. The loop bench's parts (wall seconds, tt / slow / fast):
fit 370 / 418 / 395 (its TDC part 307 / 254 / 270, the start-up runs 127 / 112 / 130 beside it),
pilot 322 / 312 / 345, transistor run 1049 / 1028 / 1255, settling run 1372 / 1340 / 1601 beside
them; the tdc bench 176..286 s a run where it got past the seam. Every ngspice process took about
0.6 of its time in the run above (the fast transistor run 1255 s against 2002 s), with the same
decks and the machine otherwise idle in both: the machine, not the project, made the difference,
so the budget is met on 8 cores in this run but not with margin on a slower one. On a machine
with two cores the 324 CPU-minutes would need about 165 minutes against CI's 120; the cuts named
above (the pilot-free start first) stand (pending `ci_time`).

A second CI run on the same code (`.ci/run` in a clean clone of cc9fe4c, which changed only docs
and the pending list's reasons, empty HOME, the machine otherwise idle): 59 minutes wall and 398
CPU-minutes (user 395, sys 3), the ta configuration's spec group 240 s, the whole IP's spec group
3059 s and fault check 214 s, the same items failed and passed as in the run above, SIGNOFF OPEN
on both. The same decks thus took 49, 59 and 87 minutes on this machine across three runs.

## The channel on the top's FCW pins

This step's CI run (`.ci/run` in a clean clone of 953869a, empty HOME, the machine otherwise
idle): 93 minutes wall and 625 CPU-minutes (user 621, sys 4, the run's own lines), exit 0,
SIGNOFF OPEN on both configurations, every fault caught (the whole IP's fault check 456 s).
The ta configuration's spec group took 384 s, the whole IP's 4710 s. The step adds no run: the
new row tdc_top_fcw32_gain reads the model bench's TDC lane, and the decks gained only the FCW
pins' sources and six bridged inputs of the logic. The loop bench's parts (wall seconds, tt /
slow / fast): fit 699 / 655 / 612, start-up 244 / 171 / 193, pilot 713 / 670 / 664, transistor
run 2268 / 1941 / 1952, settling run 2982 / 2785 / 2707. Each is 1.5 to 2.2 times its figure in
the 49-minute run and within about 20 % of the 87-minute run, both on the decks before this
step. A slower machine is the likely cause, as between those two runs; it was not measured on
this step's decks alone. Over R9's 75 minutes by 18, under CI's 120; the cuts above stand
(pending `ci_time`).

The step that clocks the divider from the ring (`.ci/run` in a clean clone of 059c007, empty
HOME, the machine otherwise idle): exit 0, 83 minutes, 568 CPU-minutes; `signoff run`'s spec
group 4293 s, its fault check 397 s (both faults caught); SIGNOFF OPEN on both
configurations. The div bench now runs 33 times (30 samples at tt, the locked row's ten among
them, and the three corners), each an operating point and 18 ns of the ring, bias, DAC,
divider and both c2c: about 1.1 CPU-minutes a run, some 36 CPU-minutes in all. Over R9's 75
minutes by 8, under CI's 120 (pending `ci_time`).

