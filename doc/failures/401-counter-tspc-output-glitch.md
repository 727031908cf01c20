# Counter: output glitch of the plain single-phase clock flop

**Seen.** Characterisation deck of the nine-device true single-phase clock flop (build/counter/char,
`ch_slow.sp`, slow corner, 2.5 GHz clock, d held low for four cycles): at every clock rise q rose
to 1.19 V (full swing) although d was low; qb dipped to 0.41 V at typical.

**Cause.** Stage 3 pulls qb down through the clock device and the n2 device. With d low, n2 is
still precharged high when the clock rises and only falls one stage delay later, so for that
time both devices conduct and qb dips. Used as CKR, pre or a frozen sample bit, such a pulse is a
false clock edge or a wrong word at the output registers.

**Fix.** Stage 3 pulls down through the clock and nn1 = not n1, which has settled before the
clock rises; a device gated by n2 in series with stage 1's n pull-down keeps n1 from falling
while the clock is high after a low d (so nn1 cannot fight the pull-up). The same deck then held
q at 0.01 V through the four low cycles at slow, typical and fast (`ch_*.sp`,
`python3 an.py tt slow fast`), and blocks/counter.sp (counter_tspc) uses this flop.
