# The ten-cycle transistor run does not start in lock

**Seen.** Loop bench at tt, transistor run. First from an operating point: ngspice spent 434 s
and stopped, "Transient op failed, timestep too small". Then from a 0.5 ns supply ramp (uic):
CKC stopped from about 20 ns to 100 ns while the divider's outputs ran at odd rates, so the
logic left reset only at about 115 ns; from then the ring ran at 4.29 GHz at DAC 594, band 20,
where the fitted ring gives 4.0 GHz. Count steps 10..22 against 20, tr_count_ok = 0.

**Cause.** The whole deck's operating point is hard to find (the ring's balanced point; the
dco bench meets the same, failure note "dco: the whole bench's operating point does not converge", and starts from its own start-up run's node
voltages). From a ramp the c2c's AC-coupled self-bias and the divider take about 100 ns to
settle, and the HBTs start cold: with the kit's self-heating on, the ring runs fast until the
junctions warm up, far longer than the ten cycles.

**Fix.** Done later: the transistor run now starts in lock from start-up runs of the analog
chain (failure note "the transistor run's start from a start-up run: what did not work on the
way"). At the time of this note the bench printed power and spur only when the run counts FCW/2 every cycle;
both rows stand on the pending list with the figure measured. Next: start the transistor run
from the node voltages of a start-up run of the analog chain (as the dco bench does), mapped
into the top's hierarchy, with the ring kicked by .ic, so that it starts at the operating point
with the junctions at their temperature.

**Seen again in CI** (`signoff run`, loop bench): at tt and slow the transistor run counted
42..52 and 42..60 a cycle (tr_count_ok = 0; the lighter counter also counts backwards there,
failure note "The lighter counter counts 44 or 48 a cycle at slow, fast and in mismatch samples"); at fast CKC gave only 41 edges in the whole run and the bench stopped on its
edge-count check, so signoff took none of the bench's figures at fast, the settling run's lock
figures included (lock and lock_pull_in stay pending for that).
