# The lighter counter counts 44 or 48 a cycle at slow, fast and in mismatch samples

**Seen.** CI's `signoff run`, tdc bench: at fast (1600 and 2000 MHz), slow 2000 MHz, tt 1600
MHz (in the 23-point walk, after a right short sweep) and in mismatch samples 1, 4, 5, 6 and 7
at tt 1600 MHz, cnt_r steps of 44 or 48 a cycle where FCW/2 is 20 or 16; at slow 1600 MHz and
in samples 2, 3, 8 and 9 an operating point did not converge. At tt 2000 MHz both transients
counted right.

**Cause.** Not established. 44 and 48 are -20 and -16 modulo 64: the Gray sequence runs
backwards, a whole count a CKC period. The suspect is a hold race in the two-flop Johnson pair
of the low bits (b1 next = g0 on the same edge that moves g0): when b1 catches the new g0 the
pair walks the 2-bit Gray sequence the other way. Failure notes "Counter: cnt_r one count off in every other cycle at slow, 2.2 GHz" and "Counter: count four ahead a cycle at 3.0 GHz" saw wrong steps at
slow 2.2 GHz and fast 3.0 GHz on the counter bench too.

**Fix.** Open: clock the upper bits from the count clock with a registered carry enable (one
clock, no ripple), shorten the count clock's delay, then rerun the counter bench at slow 2.2 GHz,
fast 3.0 GHz and with mismatch, and the tdc bench. The tdc rows stay on the pending list.

**Later.** The cause is in the failure note "Counter: a redundant state bit ran the count backwards;
the ripple level moved into the freeze", with the new count and its runs.
