# div: the divider's quadrature follows the ring's duty

## Seen
The div bench clocked the divider from an ideal differential source of exactly 50 % duty, so
its mismatch samples carried only the divider's and the c2c's mismatch (worst of ten 0.47 deg).
With the bench clocking the divider from the ring as the top wires it (bias, dac, dco at band
21, code 457, mismatch on every device), `signoff sim signoff/skaqpll.toml div --corner tt`,
schematic: iq_err_deg over 30 samples has mean 1.52 deg and sigma 1.12 deg, mean + 3 sigma
4.87 deg against 4; the worst sample reads 4.47 deg with a clock duty error of 1.83 %; the
locked row's ten samples reach 3.88 deg. The ring's frequency spreads 3801..4097 MHz over
the samples (its PTAT reference's mismatch).

## Cause
The master-slave divide-by-2 takes I's edges from one clock edge and Q's from the other, so
its spacing error is 180 deg times the clock's duty error. Each ring stage's offset (the
kit's npn13G2 mismatch is 10 % of area a device, about 3.7 mV for a pair, whatever Nx) moves
the crossing of op - on, and nothing between the ring and the divider restores 50 %.

## Attempts (none kept; the circuit is unchanged)
1. A duty loop inside the dco: rhigh 100 kohm and 100 fF low passes on op and on, an hv NMOS
   pair (20u/2u, 10 uA a side, rhigh 35 kohm loads), an npn13G2 pair on 200 uA steering
   current out of stage 3's load nodes. 10 of 30 samples ran (tt, 18 ns): the clock duty
   error fell only partly (1.22 to 0.93 %, 1.05 to 0.85 %) and in two samples rose (0.04 to
   0.26 %); a 40 ns run of sample 5 showed the sense pair's gain near 2.5 and the loop still
   settling with a time constant near 8 ns. In the other 20 samples the operating point
   failed (gmin and source stepping).
2. More gain: the NMOS pair 40u/1u (weak inversion), 300 uA of steering, 0.8 pF low passes.
   The nominal operating point failed with gmin stepping, source stepping, the bench's guesses
   and a pseudo-transient operating point; it solved only from the full node voltages of
   attempt 1's operating point.
3. Attempt 2 run from those node voltages, six samples at tt for 40 ns: the loop takes the
   mean of op - on toward zero with a time constant of 20 ns or more, and as it does the
   duty moves away from 50 % (sample 19: 50.00 % at 8 ns, 48.97 % at 30 ns; sample 24
   50.59 to 49.34 %). The mean of op - on is not the clock's duty: the mismatch of the
   followers' levels and the loads' swings sets it as much as the crossing does.

## State
Row iq_spacing_mismatch_3sigma stays missed and listed in pending. A mend must sense the
crossing itself (a limited copy of the clock whose mean reads its duty), or make the
divider take both outputs from one clock edge.
