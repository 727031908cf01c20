# dco: the DAC span misses the design review's need at slow (estimate)

**Seen.** The dco bench prints the DAC span a band needs (the design review, R5: one band step
+ 2 x (drift after a lock + 12.5 MHz + half a band step); the drift from the 4.0 GHz setting
rerun with vcc moved 5 % and the temperature 25 K into their ranges; an estimate, as the 25 K
is assumed). `signoff sim signoff/skaqpll.toml dco --corner tt`: least span of the channel
bands 10.94 % against 9.80 % needed (drift 1.07 %), margin +1.14 %; fast 14.39 % against
8.49 % (drift 0.88 %), +5.90 %. Slow (the same bench outside signoff, `SKAQPLL_CORNER=slow`,
run folder under build/dco; signoff's own slow run stopped at the bench's 30-minute limit):
least channel span 7.96 %, band step 3.67 %, drift 1.95 %, 11.88 % needed: margin -3.92 %
(estimate).

**Cause.** At slow the channels fall in bands 22..29, near the top, where the node capacitance
is least and the latch's share of a stage's delay smallest; the ring slows 0.05 %/K at 125 C
(0.01 %/K at 27 C), and the 0.5 um PMOS that mirrors the reference into the tail diode sees
vcc - V_GS, so 5 % of vcc moves the frequency 0.8..0.95 %.

**Attempts.** DAC full scale 80 -> 98 uA (6:16 mirror; more passes I_L R_L = 2 V_T, where a
latch alone holds its state): spans up ~20 % at every corner. Bank bits trimmed (failure note
on the bit-2 step): channel step at slow 4.08 -> 3.67 %. Still open: a cascoded or longer-L
reference mirror (supply drift), a latch current that rises with band, or a sixth band bit
(smaller step; it changes the band port).

**Third attempt: the drift itself (supply and temperature), not committed.** Each figure below
is the model bench's drift pair at slow at its FCW 40 setting (band 28, code 414): the dco
bench's own runs (benches/dco.py: startup_ns, sweep) on a variant of blocks/dco.sp or dac.sp,
the supply runs at vcc +-5 % and the temperature runs at -40 and 125 C as the model bench makes
them; variants and run folders under build/dco-drift (not committed). The block as it stands
reads 89.3 MHz by supply and 136.1 MHz by temperature (f 3990.1 MHz, K_D 0.297 MHz a code over
+-64 codes), the model bench's figures exactly.

| variant (slow, band 28, code 414) | f (MHz) | supply (MHz) | temperature (MHz) |
|---|---|---|---|
| as it stands | 3990.1 | 89.3 | 136.1 |
| dco reference mirror on a separate fixed 2.375 V (diagnostic) | 3990.1 | 77.6 | |
| ... and the DAC's PMOS on it too (diagnostic) | 3990.1 | 80.0 | |
| dco reference mirror L 0.5 -> 1.5 um, W x 3 | 3981.9 | 79.9 | |
| all NMOS on nt (tails, followers' sinks, diodes) L x 2, W x 2 | 3749.2 | 117.3 | |
| the same, L x 3, W x 3 | 3425.1 | 134.6 | |
| tails on a diode of their own, 10u/0.9u units | 3971.0 | 148.7 | |
| ... with 1.35 pF on their gate line | 3969.1 | 146.4 | |
| tails on a diode of their own, 15u/0.45u units | 3786.8 | 84.4 | |
| tail as one 20-finger device, shared drains (junction 19 um2 against 34) | 3743.7 | 67.6 | |
| ideal tail: 1.156 mA DC source and 74 fF (diagnostic) | 4089.4 | 31.8 | |
| ideal tail beside the tail device switched off (its capacitance stays; diagnostic) | 4036.2 | 23.3 | |
| ideal tail and the dco reference on a fixed supply (diagnostic) | 4089.4 | 25.4 | |
| reference R as rppd // rhigh, 47 % of its conductance in rhigh (dco and dac) | 4036.9 | 97.3 | 96.8 |
| ... and the tail with shared drains | 3778.7 | 72.8 | |
| loads and reference R as rppd // rhigh, 7 % in rhigh | 3997.8 | 89.2 | 189.4 |

What they show:
- Supply: about 57 of the 89 MHz is the main tail. The ring's levels hang from vcc, so the
  tail's V_DS (node e) follows vcc one for one: 0.38..0.57 V over a cycle at vcc - 5 %,
  0.59..0.79 V at vcc + 5 %. The tail's current follows its V_DS (a DC sweep of the 5u/0.45u
  mirror at ss and 125 C: 909 uA at 0.46 V, 961 uA at 0.70 V, 5.5 %) and above all dips where
  e dips in each switching. With an ideal tail the supply figure falls to 32 MHz, and with the
  tail device present but off (its nonlinear capacitance kept) to 23 MHz, so the tail's
  capacitance is not the cause. A longer tail (lower output conductance in the DC sweep, 3.3 %
  at 10u/0.9u) is worse in the ring (149 MHz): it sits nearer its saturation edge in the dips.
  A wider one (15u/0.45u) changes nothing (2.23 % of f against 2.24 %). Shared drains cut the
  figure to 67.6 MHz, but the ring runs 6.2 % slower: the tail's junction on e speeds the ring,
  and with less of it the channels move toward the top bands, where the DAC span is least.
- The reference's PMOS mirror is 9..12 MHz. L x 3 takes 9.4 MHz off. With the rhigh share
  below, the mirrors at L x 3 in both references cost 11 % of the current at slow and -40 C
  (8.62 against 9.73 mW at the setting, 4063.0 against 4133.7 MHz), probably the core's
  output leg running out of headroom (XMR2's V_SD is vcc - 2 V_BE, about 0.4 V there; not
  checked further). The bench's start-up run did not settle in 36 cycles there either (the
  amplitude still falling 1.5 % a cycle at 20 ns).
- Temperature: the ring at a fixed multiple of V_T still slows toward 125 C (f at -40, 27, 90,
  125 C: 4126.1, 4100.7, 4042.0, 3990.1 MHz). A reference R with a negative-TC share (rhigh,
  -2300 ppm/K) makes the tail current rise faster than PTAT. At 47 % in rhigh the temperature
  figure falls to 96.8 MHz (4133.7, 4045.3, 4054.6, 4036.9 MHz). The price: the supply figure
  rises to 97.3 MHz (more current at 125 C), the power at slow rises 5.6 % (19.81 against
  18.76 mW), and the swing is no longer a fixed multiple of V_T. Putting rhigh in the loads
  too makes it worse (189.4 MHz).
- None of these, nor the best combination found (rhigh share and shared drains: about 73 + 97 =
  170 MHz), comes within the lock's reach at slow (about 116 MHz: the channels lock at codes
  352..645 with K_D 0.33 MHz a code, note on the model's drift case). So no block was changed,
  and the span estimate stands at -3.92 % at slow.

What the architecture would need (any one of):
- A DAC span of one band step + 2 x (drift + 12.5 MHz + half a step). With the measured drift
  (225 MHz) that is about 770 MHz at 4 GHz, K_D >= 0.75 MHz a code at slow, 2.3 x today. The
  latch cannot give it below its hold point (I_L R_L = 2 V_T). It needs a second fine element
  beside the latch (e.g. lv NMOS in rfmode as a varactor on the load nodes; the kit's
  svaricap stops above 50 C).
- A tail current that does not follow vcc: about 0.3 V more compliance under e for a cascoded
  tail (the tail sits at 0.38 V in its dips at slow and vcc - 5 %), i.e. a higher ring supply or
  one regulated from a higher rail, or an HBT tail with its own V_BE-referenced bias.
  Together with a temperature-compensated tail (the rhigh share above), the drift would be
  about 25 + 97 MHz, near the reach.
- Or the logic keeping LOCK across a band step while locked (re-centring the code by one band
  step when the code nears a rail), or 64 bands (a sixth band bit: changes the band port).

**At slow and -40 C** the bench now gives figures. See the failure note on the dco bench at
slow and cold: at the 4.0 GHz setting (band 26, code 504) the drift estimate is 4.85 % (vcc
+ 5 %: -1.9 %; -40 -> -15 C: -3.0 %), and the span margin estimate is -9.5 % (least channel
span 8.82 %, step 4.00 %).
