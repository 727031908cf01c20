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
