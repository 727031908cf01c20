# Design review findings and what shows each fixed

The design review of the architecture (findings DR1..DR8) asks for a test or a run that shows
each fix. This table names that run or test, or says "open" with the part that will show it.
All figures are from schematics (no block is drawn yet). "CI" means `.ci/run` runs it.

| finding | fix in the design | shown by | state |
|---|---|---|---|
| DR1 time-out clips the top codes | residue former: REF through a replica of the retimer's clock-to-Q less a pedestal (blocks/residue.sp); time-out at FCW/2 - 4 and precharge release at FCW/2 - 3 counts, `pre` from the counter (blocks/counter.sp) | tdc bench, figure `timeout_margin_counts` at fcnt 1600 and 2000 MHz, every corner (CI, `signoff run`); counter bench `timeout_count`, `release_margin_ns` (runs outside signoff, see the counter's block header) | open: CI's tdc bench prints timeout_margin_counts 2.45 at tt 2000 MHz (schematic) but stops before full scale and INL (the code falls near the seam; the counter counts backwards at 1600 MHz and at slow and fast) |
| DR2 trim cannot stop at G = 8 | density estimate G_est = (max - min - 1) + (h_min + h_max)/h_interior, stop at the first step with G_est <= 8 + half a step | tdc bench finds the trim with this rule (CI); the logic's TRIM state, and its bench with end-bin offsets 0.1, 0.5, 0.9 | open: the TRIM state and the logic bench are not built |
| DR3 trim stimulus depends on band search | trim in closed loop with the reference accumulator ramped 0.5 LSB a cycle | logic bench cold starts with 0, 40, 80 MHz left by band search, K_D at 0.5x and 2x | open: sequencer, TRIM and the logic bench are not built |
| DR4 comparator on a counter edge; a late sample throws lock away | Gray-tracking sample registers frozen by CKR and CKT; two-stage CMP retimer; accumulator seed 4 (even FCW) / 2 (odd); samples outside f in [f0 - 1, f0 + 9] or a count step outside FCW/2 +- 2 held; e clamped to +-16 LSB; anti-windup | loop bench `ref_ckc_distance_lsb` (settling run) and `tr_ref_ckc_distance_lsb` (transistor run), CI; Icarus bench tests/rtl/tb_logic.sv: held samples, clamp, seed, anti-windup (CI, `make rtl-test`) | shown in part: settling run ref_ckc_distance_lsb 2.8 / 2.1 / 3.4 at tt / slow / fast (CI, schematic), RTL tests pass; open: the transistor run is not in lock (0.26 LSB there), the logic bench's injected one-count sample error and dropped REF pulse (logic bench not built), BAND after 64 cycles at a rail (sequencer not built) |
| DR5 the logic reads cnt_r as it is overwritten | output registers: cnt_t and ovf load at the precharge release count; cnt_r at CKR's fall, a point independent of FCW and of the DCO frequency (so a slow DCO in band search cannot move the load past the next CKR) | counter bench `cnt_r_setup_ns`, `cnt_r_hold_ns` (runs outside signoff); flow hold slack with the input window as input delays | shown for the counter's outputs in runs outside signoff; open: the flow (not built) |
| DR6 reset and watchdogs need the controlled clock | RSTN asserts asynchronously (LOCK 0, band 16, dac 512, trim 16) and releases through two flops on CKR | tests/rtl/tb_reset.sv: reset with CKR stopped low and high, no X or Z on any output, release after two edges (CI); dco bench `startup_ns` at DAC 0 at every corner (CI); counter counts right to 3.0 GHz at fast (counter bench, run outside signoff) | shown for reset and start-up; open: the two watchdogs (not built) |
| DR7 tuning range misses both ends at the corners | typical range about 2.35..5.45 GHz in 32 bands | dco bench `fmin_mhz`, `fmax_mhz`, `overlap_min_pct` at tt, slow and fast (CI); crossings run outside CI | open: CI's dco bench meets fmin and fmax at tt and slow, misses fmin (3248 MHz) and overlap (-136 %) at fast; the crossings are not run |
| DR8 CI time | tdc trim by bisection with the logic's rule, short loop runs, the two-run loop form | docs/ci-time.md (measured seconds a point), `.ci/run` timing | shown in part: the last CI run took 66 minutes against the 60-minute aim (docs/ci-time.md) |
