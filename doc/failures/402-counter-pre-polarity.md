# Counter: pre came out inverted

**Seen.** First full run of the counter bench at typical, 2.0 GHz, FCW 40
(`python3 benches/counter_check.py --corner tt --fckc-ghz 2.0 --fcw 40`): pre rose when the
CKT flop fell and fell when it rose (pre rose at 11.77 ns, 21.77 ns; the flop fell at 11.55 ns,
21.55 ns), and the release count read 18 instead of 17.

**Cause.** The port stage for pre was fed from the flop's complement through two more inverters:
three inversions in all. The same slip sat on the ckt port.

**Fix.** pre and ckt are each one inverter from the complement cktn. The rerun of the same command
gave release_count = 17 and timeout_count = 16 with pre high from CKT to the release count.
