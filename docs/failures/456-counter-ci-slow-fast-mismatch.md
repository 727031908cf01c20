# The lighter counter counts 44 or 48 a cycle at slow, fast and in mismatch samples

**Seen.** CI's `signoff run`, tdc bench: at fast (1600 and 2000 MHz), slow 2000 MHz and in
mismatch samples 1, 4 and 5 at tt 1600 MHz, cnt_r steps of 44..48 a cycle where FCW/2 is 16 or
20; at slow 1600 MHz and in samples 2, 3 and 8 the bench's operating point did not converge.
At tt (no mismatch) both clocks count right.

**Cause.** Not established. The counts are about 2.2x and 3x the right ones, so the upper Gray
bits (clocked by b1's fall, the ripple part) most likely step more than once a count when the
delayed count clock and the latches' opening move with process and mismatch; failure notes 454
and 455 saw the same kind of extra steps at slow 2.2 GHz and fast 3.0 GHz on the counter bench.

**Fix.** Open: clock the upper bits from the count clock with a registered carry enable (one
clock, no ripple), shorten the count clock's delay, then rerun the counter bench at slow 2.2 GHz,
fast 3.0 GHz and with mismatch, and the tdc bench. The tdc rows stay on the pending list.
