# dco: the first band bank put the top band at 4.1 GHz

**Seen.** With a 10.6 fF bank unit (31 units a load node) and a 90 fF fixed cap, the explore
run at tt (ideal itail, 20 fF stand-in load) gave 1497 MHz at band 0 and 4100 MHz at band 31
with no latch current: the top missed 5.45 GHz and the range was 2.74:1 against 2.3:1.

**Cause.** The load node's own capacitance (cascode, latch, follower, rppd) is smaller than the
first estimate, so the period per fF is larger (about 1.3 ps/fF on the 500 ohm loads) and the
fixed cap was not needed at that size.

**Fix.** Unit 5.3 fF (1.83 um square), fixed 60 fF. Run: the bench at tt, band 0 code 0 and
band 31 code 1023, see the report's tt figures.
