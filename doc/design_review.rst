Second review of the plan: cases that held
==========================================

A second reading of the plan and the specification (no simulation) raised three cases. Each
is checked here against the design as built; a case that held for the plan is kept below with
what was done about it and the run that shows it.

1. A slow DCO moves the count registers' load past the next CKR
----------------------------------------------------------------

The plan loaded the count registers at CKR + (FCW/2 - 3) counts. In band search at the slow
corner a low band gives 14 counts a reference period, so that load falls after the next CKR,
or on the logic's own edge, and one false modulo-64 wrap turns the search the wrong way.
Held for the plan.

Done: the counter loads cnt_r into its output register at CKR's falling edge, half a
reference period after CKR's rise whatever FCW and the DCO frequency; its timer restarts at
every CKR rise (blocks/counter.sp). cnt_t and ovf still load at the release count, which the
search does not read. Shown by the counter bench at 1.1 GHz CKC at the slow corner (a hand
run; the figures are in the counter's block header). Band search itself is not built yet; its
bench case is on the pending list.

2. Rejected samples hide a large frequency error from the lock flag
-------------------------------------------------------------------

With the band forced to one that runs far off channel, every count step is outside
FCW/2 +- 2, every sample is held, e stays 0, the integrator never reaches a rail and a lock
detector that counts small |e| would set LOCK off frequency. Held for the plan.

Done so far: the phase detector holds such samples and marks them (valid = 0), and the
filter does not move on them (rtl/skaqpll_logic.sv). The lock detector is not built yet; its
rule is: a held sample never counts toward lock; a run of successive held samples clears LOCK,
sets lol and reruns BAND, or raises an error flag when the band is forced. The case goes into
the logic bench with it, and stands on the pending list until then.

3. The DAC span leaves little room for the trim ramp and for drift after lock
-----------------------------------------------------------------------------

A DAC span of 1.25 band steps meets the overlap row but leaves 0.125 step either side of a
channel midway between bands: about 14 MHz, less than the trim ramp's 12.5 MHz plus drift over
temperature and supply. Held for the plan.

The requirement taken into the design: the DAC span is at least one band step plus twice the
sum of the drift from any lock over temperature and supply, 12.5 MHz and the band search's
error. The dco bench prints the span and the largest band step at each corner; the drift from
one temperature and supply extreme to the other needs the model (a case that locks at one end
and drifts to the other), which is not built yet: the case is on the pending list.
