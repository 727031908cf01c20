# Counter: too slow to simulate in the TDC and loop benches

**Seen.** The counter block of about 1250 PSP devices (33 single-phase clock flops of 14
devices, 32 pass-gate muxes, 13 kit reset flops sg13g2_dfrbpq_1 of 32 devices as output
registers, kit gates) took 400 s for the counter bench at typical, 2.0 GHz, FCW 40 (six
reference cycles, `counter_check.py --corner tt --fckc-ghz 2.0 --fcw 40`,
build/counter/runall3.out, 09:04:32 to 09:11:12); the tdc bench and the loop's transistor run
hold it for many more reference cycles.

**Cause.** ngspice spends about 8 us on each PSP device evaluation; the time goes with the
device count. Half of the devices held 100 MHz data: kit reset flops for the output registers
and a mux and flop for each Gray-tracking sample bit, clocked at every CKC edge.

**Fix.** A reduced counter of the same ports and timing (634 devices; 638 with the longer count
clock of the later runs): each Gray bit is a flop of the count itself, so the sample registers
are latches frozen by CKR and CKT; the output registers are latches opened after CKR's fall and
after pre's fall; the timer is a loaded 5-bit shift register. Its counter bench at typical, 2.0
GHz, FCW 40 passed in 213 s with every figure in its range (build/counter-slim/runall2.out, with
the count clock four inversions after clk). It is not yet in the block: it fails at slow, 2.2
GHz (failure note: cnt_r one count off in every other cycle at slow, 2.2 GHz) and at fast, 3.0
GHz (failure note: count four ahead a cycle at 3.0 GHz).
