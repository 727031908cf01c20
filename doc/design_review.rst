skaqpll design review: findings, fixes and the runs that show them
===================================================================

This is the project's one review table. It holds the findings of the review of the plan (DR1 to
DR8), the second review of the plan (cases 1 to 3), the review of the first loop (R1 to R9) and
the review of the logic, model and corners (R10 to R17), the review of the TDC and the loop
in lock (R18 to R23) and a finding of the project's own runs: for each, the failing case, its severity, the fix (or the reason for
none), the test or run that covers it, and its state. Up to R17 every figure is from a schematic
(hand-written transistor netlists with estimated wire loads) unless it says "model"; from R18 on
the TA is drawn and the tdc, loop, model and ta benches simulate its extraction, the other blocks
as schematics. "CI" is ``.ci/run`` (``signoff run`` of ``signoff/skaqpll.toml`` and
``signoff/ta.toml``, pytest and the logic's Icarus benches); "outside
signoff" is a run of the same bench or deck made by hand, its command named in the failure note
cited. What is still open stands in the pending list (``signoff/pending``) under the key given.

Severity: **A** breaks lock or a binding row at a corner; **B** costs margin on a binding row or
a design-review bound; **C** costs CI time or coverage.

Review of the plan (DR1 to DR8)
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 4 24 22 20

   * - finding
     - failing case
     - sev.
     - fix
     - covered by
     - state
   * - DR1
     - FCW 40, G = 8: the largest residue's crossing retimes onto the time-out edge; the top
       ~11 % of codes read ovf
     - A
     - pedestal instead of the retimer's clock-to-Q (residue block); time-out at FCW/2 - 4 and
       release at FCW/2 - 3 counts (counter)
     - tdc bench ``timeout_margin_counts`` (project row tdc_timeout_margin at trim 16,
       1600 MHz; the tdc bench runs outside signoff for now, see R9); counter bench ``timeout_count`` 16, ``release_count`` 17 at every corner (CI)
     - open with R3: at the chosen trim the margin is 0.10 (tt) and 0.44 (slow) counts at
       1600 MHz, 3.45 at tt 2000 MHz (tdc bench outside signoff); pending ``skaqpll:spec:tdc_*``
   * - DR2
     - the trim's whole-code swing cannot see fractional end bins: trim stops at G = 7.0
     - A
     - density rule G_est = (max - min - 1) + (h_min + h_max)/h_interior, stop at the first
       step with G_est <= 8 + half a step (rtl/skaqpll_gain_est.sv)
     - Icarus bench tests/rtl/tb_seq.sv (CI); logic bench cases ``endbin_1``, ``endbin_5``,
       ``endbin_9`` (CI, row logic_bench); tdc bench ``trim_rule_ok`` (outside signoff)
     - built; the logic bench trims to 7 or 8 at the three offsets. A 32-sample step reads
       G_est above 8.125 at G = 8.0, so trim often stops at G = 7.75 (full scale 0.25 LSB, inside
       the row; failure note "the trim's stop rule lands up to one step below G = 8")
   * - DR3
     - trim open loop after band search aliases at 67..100 MHz of band error
     - A
     - ACQUIRE at full gain first, then trim in closed loop with the reference accumulator
       ramped 0.5 LSB a cycle
     - logic bench ``bandsearch_err0/40/80``, ``kd_half``, ``kd_double`` (CI)
     - met in the logic bench (model, stand-in oscillator law): every case trims and locks
   * - DR4
     - locked, CMP sits on a CKC edge; a split sample rails the DAC and reruns BAND
     - A
     - Gray sample registers frozen by CKR/CKT, two-stage CMP retimer, seeded accumulator,
       held samples, clamp, anti-windup, BAND only after a rail for 64 cycles
     - logic bench ``sample_error``, ``dropped_ref`` (lock held), ``logic_even_distance`` row
       (>= 2 LSB at FCW 40, CI); loop bench ``ref_ckc_distance_lsb`` (settling run, CI) and
       ``tr_ref_ckc_distance_lsb`` (transistor run, CI)
     - met in the logic bench (3.48 LSB at FCW 40, model); open in the loop: settling run 2.16 /
       1.58 / 2.85 LSB and transistor run 0.13 / 0.66 / 2.80 LSB at tt / slow / fast (CI):
       pending ``dr4_transistor_run_distance``
   * - DR5
     - the logic reads cnt_r as it is overwritten
     - A
     - output registers in the counter, loaded at CKR's fall (cnt_r) and at the release count
       (cnt_t, ovf)
     - counter bench ``cnt_r_setup_ns``, ``cnt_r_hold_ns`` (CI); the flow's hold slack with
       that window as input delays (not built)
     - open: setup 4.7..4.8 ns, hold 5.1..5.3 ns against the 7 ns the architecture asks
       (counter bench, every corner, outside signoff); pending ``dr5_cnt_r_hold``, ``flow``
   * - DR6
     - REF absent or vcc late at power-up: CKR never runs, LOCK may read 1
     - A
     - RSTN asynchronous, released through two flops on CKR; watchdogs on REF (restarts the
       sequence when the DCO stops) and on the counter MSB (clears LOCK when CKR stops); the
       counter's asynchronous clear rstn
     - tests/rtl/tb_reset.sv (CKR stopped, no X on any output, CI), tests/rtl/tb_watchdog.sv
       (CI), logic bench's reset test (CI); dco bench ``startup_ns`` at DAC 0 (CI); counter
       bench to 3.0 GHz at fast and ``counter_clear`` (CI)
     - built; the counter's MSB (port ``msb``, g5, CKC / 64) clocks the LOCK watchdog in the
       top; counter bench ``msb_period_ckc`` 64 at tt, slow, fast (outside signoff, runs of this
       step); the watchdog firing is shown in Icarus (tests/rtl/tb_watchdog.sv), not in a
       SPICE run of the top
   * - DR7
     - the tuning range misses both ends at the kit's corners
     - A
     - one PTAT reference for the main tails, the followers and the DAC, swing a fixed multiple
       of V_T (R5)
     - dco bench ``fmin_mhz``, ``fmax_mhz``, ``overlap_min_pct`` at tt, slow, fast (CI)
     - met (CI): 2159..5766 / 1743..4574 / 2722..7275 MHz, overlap >= 59.5 % (tt / slow /
       fast); at the crossings (outside CI, the crossings page) met at three of four, no figure
       at slow and cold (pending ``crossings``)
   * - DR8
     - CI time several times the 30-minute aim
     - C
     - tdc trim predicted from one short sweep, short loop runs, the two-run form
     - the CI-time page
     - open with R9

The second review of the plan (cases 1 to 3)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 4 24 22 20

   * - case
     - failing case
     - sev.
     - fix
     - covered by
     - state
   * - 1
     - in band search at slow a low band gives 14 counts a reference period, so a load at
       CKR + (FCW/2 - 3) falls past the next CKR and a false wrap turns the search
     - A
     - cnt_r loads at CKR's fall, half a reference period after CKR whatever FCW; the timer
       restarts at every CKR
     - logic bench ``bandsearch_slow_fcw32``, ``bandsearch_slow_fcw40`` (slow law, 13..14
       counts a cycle), ``bandsearch_band0`` (CI)
     - met in the logic bench (model)
   * - 2
     - with the band forced far off channel every sample is held, e stays 0 and a lock detector
       that counts small errors would set LOCK off frequency
     - A
     - a held sample never counts toward lock; a run of held samples clears LOCK, sets lol and
       reruns BAND, or sets band_err when the band is forced; two slips of the phase error the
       same way rerun BAND (a band 0.2..0.4 GHz off never railed the integrator: failure note
       "a band 0.2..0.4 GHz off never reruns band search")
     - logic bench ``held_run``, ``band_forced_far`` (CI); tests/rtl/tb_seq.sv (CI)
     - met in the logic bench (model): LOCK never set with the band forced to 0, band_err 1
   * - 3
     - a DAC span of 1.25 band steps leaves less than the trim ramp's 12.5 MHz plus drift
     - B
     - DAC span >= one band step + 2 x (drift from any lock + 12.5 MHz + band search error)
     - dco bench ``dac_span_channel_min_pct`` and its estimate of the need (CI); model bench's
       drift case, project row drift_lock_held (CI)
     - open at slow: span short of the need by 3.9 % (estimate), drift_lock_held 0 (model:
       locked at the hot and low-supply end, the ring speeds up 5.75 % to the cold and
       high-supply end, about 700 codes against a span of about 8 %); met at tt; three
       attempts recorded (DAC full scale, bank bits, and the supply and temperature drift in
       the oscillator's tail and reference: the best about 170 MHz against about 116 MHz that
       the lock can take; failure notes "the DAC span misses the design review's need at slow",
       "LOCK does not hold the drift between temperature and supply ends at slow"), with what
       the architecture would need; pending ``skaqpll:spec:drift_lock_held``

Review of the first loop (R1 to R9)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 4 24 22 20

   * - finding
     - failing case
     - sev.
     - fix
     - covered by
     - state
   * - R1
     - from g0 = 0, b1 = 1, the rest 0 the count runs backwards (steps of 44 at tt); 64 of 128
       start states do
     - A
     - a count with no illegal state: g1 follows from the upper bits' own parity, every state
       on the count cycle within three clocks; asynchronous clear rstn
     - tests/test_counter_states.py (all 128 states through the equations and the netlist's
       gates, CI); counter bench from the bad state, rows counter_count and counter_clear at
       tt 2.0, slow 2.2, fast 3.0 GHz (CI); the same from ten seeded start states under
       mismatch (outside signoff; left out of CI for its cost: pending
       ``counter_count_mismatch_ci``)
     - met: count_err_max 0 at every corner (CI) and in all ten samples (outside signoff)
   * - R2
     - the ripple level settles ~520 ps after a clock at slow against a 455 ps period
     - A
     - all seven count flops on one count clock, no ripple
     - counter bench at slow 2.2 GHz and fast 3.0 GHz (CI)
     - met: the count moves >= 0.23 of a period from the cnt_r freeze at each corner's fastest
       clock
   * - R3
     - the pedestal is amplified with the residue; the top codes reach the time-out at FCW 32
     - A
     - a PED pulse of the pedestal's width discharges C_B by a copy of I_A; half the
       pedestal's step is cancelled (all of it made the comparator fire on its release: failure
       note "with the pedestal cancelled in full the comparator fired on its release"); a
       comparator start that cannot fire on its release was tried (its clamp on the read-out
       inverter's own curve, held there through the reset, the feedback device gated from cmp:
       failure note "ta: the comparator fires on its release at fast transistors and 125 C"),
       with full cancellation on it (the smallest residues then crossed as I_B started); not
       kept: it lengthened the comparator's delay at slow by ~1 ns and the model's cold start
       at FCW 33 at slow then never locked
     - tdc bench, project row tdc_timeout_margin at trim 16, 1600 MHz (outside signoff, and
       the trim-16 transients of a partial CI run); residue and TA
       bench benches/ta_pedestal.py (outside signoff)
     - open: -1.71 (tt), -0.62 (slow), -1.34 (fast) counts at trim 16; with the comparator
       start tried and not kept, -1.73 at slow, 1600 MHz (tdc bench outside signoff), where
       full scale and INL read 0.97 and 0.33 LSB (1.06 and 0.71 with the comparator as
       committed); with
       G16 ~ 9 the margin cannot reach 1 at full trim, while the architecture budgets it at
       G = 8; pending ``skaqpll:spec:tdc_*``
   * - R4
     - TIN is a runt for the smallest residues; REF's own data path is not replicated
     - A
     - REF's data path into the retimer copied into the residue former; TIN and PED from nor
       gates
     - benches/ta_pedestal.py at tt, slow, fast (outside signoff); tdc walk within 0.05 Tc of
       each seam (outside signoff)
     - open: TIN edges 57 ps at slow (limit 20), pedestal 129 ps at slow and 70 ps at fast
       (80..100), C_A charge linear to 13.7 % at slow (2 %); every walk reached within 0.04 Tc
       of each seam; a sense-amplifier REF retimer (no late-data window past ~15 ps at tt)
       with its copy in the residue former was tried outside signoff and not kept: a 218 ps
       late decision at the seam at fast, a pedestal that spreads 0.61..2.1x over the corners
       (failure note "tdc: the REF retimer's CKR follows REF for ~75 ps past the seam");
       pending ``r4_residue_ta``
   * - R5
     - the oscillator's corner spread ~1.9x; band 0 above 3.2 GHz at fast; the DAC span
       collapses at fast
     - A
     - one PTAT reference (V_T ln 8 / R) for the main tails, the followers' current sinks and
       the DAC; bank bits trimmed under binary
     - dco bench at tt, slow, fast, every band at DAC 0 and 1023, ``vce_margin_v`` (project row
       dco_vce), DAC span against its need (CI)
     - met for range and overlap (spread 1.56:1); the DAC span need misses at slow by 3.9 %
       (estimate): pending ``skaqpll:spec:drift_lock_held``
   * - R6
     - the lock rows passed on a settling run with behavioural counter and residue while the
       ten transistor cycles counted 42..52 and started cold
     - A
     - the transistor run starts in lock: start-up runs of the analog chain, then the whole
       deck's operating point with the chain's nodes (thermal nodes included) held at their
       values and RSTN low (``option rshunt=1e9``); locked rows lock_transistors_count and
       lock_transistors_correction
     - loop bench ``tr_count_err_max``, ``tr_correction_ok`` at every corner (CI)
     - count met at every corner (CI: 0 / 1 / 0 counts at tt / slow / fast, read from the cycle
       the logic primes on; ``tr_count_err_from_config`` 0 / 1 / 0); correction met at every
       corner with the locked code taken from the run's own line of error against code (runs
       of this step outside signoff: 13.2 -> 2.0, 18.5 -> 9.3, 11.9 -> 2.9 MHz at tt / slow /
       fast; failure note "the transistor run at fast reads no correction although its
       frequency error falls"); the model from the settling run's start, ``step_err_pct``
       19.9 / 127.0 / 12.6 % at tt / slow / fast (CI; row model_agreement; the logic's
       bit-exact reference, stepped on the run's words, drives the run's code at all 58
       edges); open at slow, where the start sits at a seam (failure note "the model's
       agreement with the settling run misses at slow: the start sits at the seam"; with the
       settling run's own code edges in the model's TDC the difference falls to 5.3 %, so the
       TDC's transfer near the seam is the whole of it): pending
       ``skaqpll:spec:model_agreement``
   * - R7
     - at odd FCW the four locked phases cannot all sit >= 2 LSB from an edge
     - B
     - seed the odd channels so the two locked phases sit at 2 and 6 LSB; bound 1.5 LSB at odd
       FCW; after trim at odd FCW an end-bin walk (144 edges) shifts the seed by a code toward
       the code edges nearest 2 and 6 LSB
     - logic bench, project row logic_odd_distance (FCW 33, CI); the loop at FCW 33 outside CI
     - FCW 33 met (1.51 LSB, model), FCW 37 1.50, FCW 39 at a 0.9-code end bin 1.78 (was 0.97);
       FCW 35 and 39 at a half-code end bin miss (1.37, 1.36): the locked phases sit on code
       edges at whole LSB less the offset, so 1.5 / 2.5 LSB is the best pair there; listed
       misses, pending ``logic_known_misses``; the loop run at FCW 33 (settling run at tt,
       forced trim, no walk; outside CI) holds REF 1.19 LSB from a CKC edge: pending
       ``r7_loop_fcw33``
   * - R8
     - a dropped REF pulse leaves the accumulator 160 LSB off and throws lock away
     - A
     - a count step near FCW re-seeds ref from theta
     - logic bench ``dropped_ref``, ``dropped_ref_fcw33`` (CI); tests/rtl/tb_seq.sv (CI)
     - met in the logic bench (model): lock held, largest error 0.5 LSB (FCW 40), 3.5 LSB
       (FCW 33)
   * - R9
     - CI near 70 minutes with four benches; the rest of the specification will not fit
     - C
     - a written budget a bench; faults aimed at short benches; the model bench measuring only
       what it fits
     - the CI-time page
     - open: CI took 70.4 and 60.7 minutes in one step (spec group 62 and 54.5 minutes, the
       two faults 7.5 and 5.5) and 97 minutes in the next (the loop's decks about 40 % longer
       with an ngspice run outside CI sharing the machine, and its fit twice as long with the
       dco bench's longer start-up run: the CI-time page;
       the model bench cut to 15..16 minutes a corner in CI, the circuit fault aimed at it);
       with the new counter a tdc run takes an estimated 30..40 minutes under CI's load and
       its rows need 16 runs, which would take CI past its 120-minute limit; the tdc bench and
       the counter's mismatch row run outside signoff for now; pending ``ci_time``,
       ``skaqpll:spec:tdc_*``

Review of the logic, model and corners (R10 to R17)
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 4 24 22 20

   * - finding
     - failing case
     - sev.
     - fix
     - covered by
     - state
   * - R10
     - after trim the top code clears the time-out by 0.10 count (tt) and 0.44 (slow) at FCW
       32 against one; FCW 33 is not run; the row was judged at trim 16, where the plan lets
       top codes read ovf
     - B
     - the row tdc_timeout_margin judged at the trim the logic's rule leaves, at 1600 and 1650
       MHz (the trim-16 margin printed as ``timeout_margin_trim16_counts``); CMP retimed on a
       falling then a rising CKC edge (t_retime 1.5 Tc)
     - tdc bench, rows tdc_timeout_margin (1600, 1650 MHz) at every corner (CI); the CMP
       retimer bench (outside signoff)
     - open: fast 0.82 (1600 MHz) and 0.79 (1650 MHz) count in this step's first CI run; tt and slow
       stop at the seam (R11), with 1.22 / 1.17 (tt, 1600 / 1650) and 1.51 (slow, 1600) on
       the top residues outside signoff, flattered by the seam's window; three attempts
       recorded, the third (three quarters of the pedestal cancelled) read 1.20 at fast 1600
       MHz and is not carried yet (failure note "tdc: after trim the top code cleared the
       time-out by 0.1..0.4 count; CMP retimed in 1.5 periods"); pending
       ``skaqpll:spec:tdc_*``
   * - R11
     - tt, 1600 MHz: REF up to ~75 ps after its CKC edge is still taken and CKR decides late, so
       a code falls at the seam; slow: the bottom code 1.8 LSB wide
     - A
     - a REF retimer whose output follows its clock once it has decided: a sense-amplifier flop and
       its copy in the residue block, three recorded attempts (failure notes "counter: the
       sense-amplifier REF retimer still takes a late REF for ~60 ps, and CKR drifts",
       "residue: the first copies of the sense-amplifier retimer gave a 9 ps PED and a 25 ps
       pedestal"), the best not kept
     - residue and TA bench walking REF through the seam in 3 ps steps at tt, slow, fast
       (outside signoff); tdc bench's seam residues (0.045 Tc apart, both sides), which fail the
       run on a code that falls (CI)
     - open: the best sense-amplifier flop's band 33..63 ps (tt), 75 (slow), 33 (fast) against 15
       ps, and the tdc bench on it still read a code that falls at tt and slow; the blocks
       keep the single-phase clock flop, whose runs stop at the seam at tt and slow (fast
       met): pending ``r11_seam_band``, ``skaqpll:spec:tdc_*``
   * - R12
     - the tdc bench judged its rows at a trim the logic's own rule would not stop at
       (trim_rule_ok 0 in every run)
     - B
     - the bench replays the logic's rule (model.controller's gain estimate on the walk's
       codes, 32 cycles of Tc/16, eight start phases) on its crossing curves from trim 16 down,
       simulates the trim where it stops and judges the rows there; project row trim_rule_ok
     - tdc bench, row trim_rule_ok at 1600, 1650 and 2000 MHz (CI); tests/test_bench_tdc.py
       (the rule on linear curves of known gain, CI)
     - met at fast in this step's first CI run (trim_rule_ok 1 at 1600, 1650 and 2000 MHz: the rule
       leaves 12, 12 and 13, the crossing gain predicts 12); at tt and slow the runs stop at
       the seam first: pending ``skaqpll:spec:trim_rule_ok``
   * - R13
     - spur and power of the transistor run taken while it still pulls in
     - A
     - the run started at its own warm locked code with a first phase error of 2..3 LSB (its
       first REF edge placed by a prediction calibrated on a pilot of the same deck), the
       count checked exactly against the CKC edges in the waveform, spur, power and REF's
       distance over the last cycles whose phase error (the logic's bit-exact reference
       replayed on the run's words) is within 2 LSB, at least 4 of them
     - loop bench's transistor run at each corner (CI)
     - built (this step's CI run, tt / slow / fast): the logic's first error +2.5 / +4.5 / -2.5
       LSB, count error 0 / 1 / 0, 8 / 7 / 10 cycles in lock, spur -45.7 / -43.3 / -49.3 dBc
       (12.5 / 14.3 / 10 MHz resolution), power 26.2 mW at tt, REF 2.86 / 1.74 / 1.53 LSB from a
       CKC edge; at slow the placement missed the 2..3 LSB by 2 (failure note "the
       transistor run's first phase error"). Since R19 and R20 (the TA extracted, the rule's
       trim): +2.5 LSB at every corner, the start lagging, 7 / 8 / 9 cycles in lock (this
       step's runs); met. The leading start's miss at slow is pending
       ``loop_slow_leading_start``
   * - R14
     - the settling run's counter and residue former are tt-only stand-ins
     - B
     - the residue former as transistors; the behavioural counter written at each corner with
       the CKR delay and seam the bench measures on the transistor counter (its CMP retimed on
       a falling then a rising edge, its bridges at the corner's vdd/2); f0 from the same
       measurement; the settling run's REF steps 3 LSB later five cycles after the preset
       applies (the specification's reference phase step), which the model's comparison spans
     - loop bench at each corner (CI)
     - built (this step's CI run, tt / slow / fast): lock_err 47.3 / 34.0 / 44.3 ps, pull-in
       5.46 / 4.25 / 5.46 MHz, model agreement 12.95 / 29.96 / 11.93 % on a step of 4.28 / 3.80
       / 4.14 LSB; slow over the row's 20 % (pending ``skaqpll:spec:model_agreement``)
   * - R15
     - the model's TDC is fitted to the TA alone, not the transistor TDC
     - B
     - the model bench measures the corner's transistor TDC (bias, counter, residue, ta) by the
       tdc bench's short method at 1600 MHz (``measure_tdc``: trim 16, the trim its crossing
       gain predicts, the seam located by one more batch of residues), and the plant takes its
       crossings, seam, quantizer and CKR delay (model.tdc.MeasuredTdc); the logic's f0 pin
       from it, RJ's TDC share from its code width; the loop bench's model agreement on the
       same kind of fit (its own, at the channel's counter clock); the loop latency stays the 2
       ns design value: measured from kit flops, buffers, DAC and ring it is no delay (failure
       note "model: the loop latency from the logic as built is not a delay the plant can take")
     - model bench at each corner (CI); tests/test_model_tdc_measured.py (CI)
     - model bench built (this step's CI run, tt / slow /
       fast): DJ 43.1 (FCW 37) / 52.1 (FCW 35) / 39.6 (FCW 33) ps, RJ 7.92 / 6.88 / 8.67 ps, cold
       start 5.61 / 10.96 / 6.58 us, drift case 1 / 0 / 1; the fit's seam -0.107 / -0.119 /
       -0.063 Tc, CKR 357 / 501 / 263 ps after its edge; the latency still the design value
       (pending ``r15_model_tdc``); on the measured
       TDC the logic's trim rule stops away from the full scale at tt and slow (failure note
       "model: on the measured TDC the logic's trim rule stops away from the full scale at tt
       and slow"), pending ``trim_rule_measured_tdc``
   * - R16
     - the tdc bench out of CI (16 runs of 30..40 minutes); CI at 97 minutes without it
     - C
     - each residue its own short deck from a lead-in deck's end state, stopped when CKT
       rises; code edges from the crossing times against the quantizer the codes imply (the
       codes stay the cross-check); the trim-16 slope from four residues; the bench back in
       signoff run (failure note "tdc: a walk of reference cycles costs 43 s a cycle; one
       deck a residue, stopped at CKT")
     - the CI-time page; tdc bench in CI (19 runs)
     - the bench in CI: 19 runs of 150..295 s each under CI's load; this step's first CI run took 80
       minutes, over R9's 75 (the loop bench's chain, behind the tdc and div runs in
       signoff's order); the CI runs after: 79 minutes, then 85 with the loop bench's runs in
       lock (its chain 64 minutes at fast); pending ``ci_time`` (the CI-time page)
   * - R17
     - a slow reference edge moves the crossing near the seam further off the line
     - B
     - the seam and the copy measured with the slow edge; no squaring buffer: with the sense-
       amplifier attempt the copy followed the slow edge (PED 83.1 against p 85.0 ps at tt)
       and the duty changed nothing, the seam's fault is the retimer's band (failure note
       "residue and TA: with a slow reference edge the seam is still the retimer's band")
     - residue and TA bench with a 300 ps edge through a source impedance, its duty at 45 and
       55 %; tdc bench with ``SKAQPLL_REF_SLOW=1`` (outside signoff)
     - open with R11 at tt (the slow edge adds ~18 points of C_A's line error near the seam there);
       on the committed retimer at fast, 2000 MHz, the tdc bench read no code that falls with
       the slow edge; not run at slow; the datasheet (not written yet) is to state the
       reference edge and duty: pending ``r11_seam_band``, ``datasheet``

Review of the TDC and the loop in lock (R18 to R23)
---------------------------------------------------

The TA is drawn (``layout/ta.py``) and both configurations simulate its extraction (Magic's,
through ``signoff extract``, exactly parallel devices merged by ``layout/ta_merged.py``): the
tdc, loop and model benches in ``signoff/skaqpll.toml`` and the ta bench in ``signoff/ta.toml``.
What the extraction moved, against the schematic of the same circuit (TA alone, ta bench at
1600 MHz, tt and slow, failure note "ta_inl: the second and third attempts on the extracted TA";
tdc bench at fast, 1600 MHz: extracted in this step's CI run, schematic by ``signoff sim
signoff/skaqpll.toml tdc --corner fast --at fcnt_mhz=1600 --samples 0 --schematic`` outside
signoff; wiring from the extraction, build/extracted/ta_merged.spice): the TA's intercept, the
comparator's delay from CKR at the smallest residues, rose by 0.36..0.45 ns (t0 1094 against 733
ps at tt, 1296 against 842 at slow), because the comparator, at a small overdrive with the
extracted loads on its fold and output nodes (out 5.1 fF, f1 and f2 7.5 and 7.2 fF of wiring),
answers more slowly the nearer the residue is to the seam; the endpoint gain rose from 8.15 to
8.53 (tt) and 8.27 to 8.78 (slow) through that steep stretch past the seam, and the crossing gain
at trim 16 fell from 9.28 to 9.17 (fast), so the logic's rule trims lower (11 to 9 at fast 1600
MHz); the time-out margin at fast moved from 1.488 to 1.468 counts, full scale 0.172 to 0.181
LSB, INL 0.261 to 0.342 LSB; ta_inl, which counts the seam's steep stretch, from 0.531 to 0.865
LSB at tt.

.. list-table::
   :header-rows: 1
   :widths: 8 22 4 24 22 20

   * - finding
     - failing case
     - sev.
     - fix
     - covered by
     - state
   * - R18
     - once the seam is mended the time-out margin misses at every corner: the fixed part F of
       the top code's crossing is 0.2..0.3 ns longer than FCW 32 allows
     - B
     - three quarters of the pedestal cancelled (R10's third attempt: the replica of I_A at 65 +
       3n units, its switch pair 12 um) carried into the block before drawing; the comparator's
       third start (failure note "ta: the comparator's third start"), which does not fire on its
       release at the two hot crossings; the pedestal cancelled in full was tried and refused by
       the ta bench (PED matched to the pedestal: ta_inl 1.900 LSB at tt 2000 MHz; failure note
       "ta_inl: the second and third attempts on the extracted TA"); the estimated wire loads
       gave way to the extraction
     - tdc bench, row tdc_timeout_margin at 1600 and 1650 MHz at every corner, on the extracted
       TA (CI); residue and TA bench and ta bench at the crossings (outside signoff, the
       crossings page)
     - open: on the extracted TA (this step's CI run) tdc_timeout_margin 1.47 counts at fast
       1600 MHz at the rule's trim 9 (1.49 on the schematic of the same circuit at trim 11,
       outside signoff) and 1.46 at 1650 MHz at trim 9 (the rule's replay moved 11, 8, 9;
       failure note "tdc: the rule's replay moved the trim twice and the bench stopped on a trim
       it had not run"), 1.13 in the one tt sample past the seam; tt and slow stop at the seam (R11), so the margin with the
       seam mended, which R18 is about, is not measured yet; pending ``skaqpll:spec:tdc_*``
   * - R19
     - the transistor run's count row printed |cnt_r step - CKC edges counted|, not its own
       |cnt_r step - FCW/2|, and read 1 at slow, where the run's first REF edges came inside the
       retimer's late window
     - B
     - ``tr_count_err_max`` is the row's own figure over the cycles in lock; the exact count
       against the waveform's CKC edges is ``tr_count_vs_edges_max``, and any miss fails the
       run; the first REF edge placed so that REF's edges up to the logic's first sample and the
       correction's path to the lock point stay clear of the late window (1 LSB from both its
       sides, ``choose_clear_t_ref0``)
     - loop bench, transistor run at every corner, row lock_transistors_count (CI);
       tests/test_bench_loop.py (the row's figure, the window's rule)
     - met (this step's runs and CI, tt / slow / fast): tr_count_err_max 0 / 0 / 0 over 7 / 8 /
       9 cycles in lock, tr_count_vs_edges_max 0 at every corner; the logic's first error +2.5
       LSB at every corner, the start lagging (failure note "the transistor run at slow: a start
       with the DCO leading does not correct": the leading start's miss at slow is pending
       ``loop_slow_leading_start``)
   * - R20
     - the loop ran at trim 8 (G 7.1..7.2) where the logic's rule leaves 11..12
     - B
     - the loop's TDC fit measures trim 16 at four residues and takes the fit at the trim their
       crossing gain predicts, as the model bench does; both runs force that trim
     - loop bench at every corner (CI)
     - built: the rule's trim 12 / 11 / 12 at 2000 MHz (tt / slow / fast); at it lock_err 35.0 /
       24.9 / 57.2 ps, pull-in 4.20 / 3.38 / 7.26 MHz, spur -45.4 / -47.8 / -44.0 dBc, power
       26.28 mW at tt; REF over the settling run's hold 0.74 / 1.24 / 0.99 LSB from a CKC edge
       (DR4 asks 2; pending ``dr4_transistor_run_distance``); model_agreement 21.65 / 32.45 /
       15.16 %, missed at tt and slow (failure note "the model's agreement at tt misses once the
       loop runs at the rule's trim"; pending ``skaqpll:spec:model_agreement``)
   * - R21
     - the tdc bench's INL left out the seam, so a 1.8 LSB bottom code passed at slow
     - B
     - the INL over every code edge of a counter period, the seam's included (failure note "tdc:
       counted with the seam's edge, the floor at slow makes the INL 1 LSB or more"); the ta
       bench: the TA alone (extracted) with TIN and PED from the residue former at the corner,
       the sweep one counter period from the seam (the narrowest TIN behind the counter's own
       REF retimer), row ta_inl
     - tdc bench, row tdc_inl (CI); ta bench at 1600 and 2000 MHz at every corner, row ta_inl
       (CI, ``signoff/ta.toml``); tests/test_bench_tdc.py, tests/test_bench_ta.py
     - built; tdc bench at fast (this step's CI run, TA extracted): INL over every edge 0.34
       (1600 MHz) and 0.20 (2000 MHz) LSB, met; tt and slow stop at the seam (R11), where the
       slow run's edges read 1.0..2.0 LSB by hand (failure note "tdc: counted with the seam's
       edge, the floor at slow makes the INL 1 LSB or more"); ta_inl (this step's CI run, tt /
       slow / fast) 0.865 / 1.025 / 0.710 LSB at 1600 MHz and 0.994 / 1.151 / 0.825 at 2000,
       met at fast 1600 only, three attempts recorded (failure notes "ta_inl: the extracted TA
       misses by two, its floor and a steep stretch past the seam", "ta_inl: the second and
       third attempts on the extracted TA"); pending ``ta:spec:ta_inl``,
       ``skaqpll:spec:tdc_*``
   * - R22
     - CI's budget does not close once the TA is drawn (85 minutes before it)
     - C
     - the start-up runs beside the TDC fit (they need only the dco fit); both configurations at
       once, the drawn TA's at a lower priority; the forced band, code and trim from reset (no
       pilot) not built: CI closes without it, and it is the next cut in CPU minutes (the
       CI-time page)
     - CI in a clean clone, the CI-time page
     - open: the last CI run (the FCW pins, no run added) took 93 minutes and 625 CPU-minutes
       on 8 cores, over 75; the decks before it read 49, 59 and 87 minutes (324 to 592
       CPU-minutes) as the machine's speed varied, and two cores would need over 165 minutes
       against CI's 120; the pilot-free start is not built; pending ``ci_time`` (the CI-time
       page)
   * - R23
     - at an odd channel the locked REF sits inside the retimer's late window: two phases 4 LSB
       apart cannot both stay 2 LSB from the code's seam and clear of a 1 LSB window
     - A
     - none until R11's retimer (a window of at most 15 ps puts the code's seam on the CKC
       edge); listed
     - loop bench at FCW 33, settling run (outside signoff; failure note "odd channels sit
       nearer the seam than 1.5 LSB"); logic bench, row logic_odd_distance (CI)
     - open: the project's FCW 33 run read REF 1.19 LSB from a CKC edge over its hold at tt
       (settling run, outside signoff), the logic bench 1.51 LSB (model); pending
       ``r23_odd_channel_late_window``

Found in the project's own runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 4 24 22 20

   * - finding
     - failing case
     - sev.
     - fix
     - covered by
     - state
   * - FCW pins
     - the top tied the counter to FCW 41, so FCW 32..35 lost precharge releases
     - A
     - top FCW pins drive counter and logic
     - row tdc_top_fcw32_gain (CI); loop bench FCW 32, 35 (outside signoff)
     - met: 9.04 / 8.94 / 9.17
   * - I/Q from the ring
     - ring mismatch moves the clock's duty; the divider turns it into spacing error
     - B
     - none yet: three duty-loop attempts failed
     - div bench clocked by the ring, row iq_spacing_mismatch_3sigma (CI)
     - open: 4.87 deg against 4; pending
