# behav: a second d_cosim instance in one deck crashes ngspice 45

**Seen.** The behavioural counter was the Verilog model of the counter's timing
(counter_behav.v, built by `ngspice vlnggen -- --timing`) wrapped in a d_cosim instance, and the
loop's logic is a d_cosim instance too (Icarus, `simulation="ivlng"`). A deck with the counter
wrapper and the logic together (REF 10.03 ns, CKC 2 GHz, FCW 40, 30 ns, `.tran 1p 30n 0 1p`)
prints `Warning: Duplicate value 1 in cm_irreversible() for instance alogic.` and ngspice
exits on a segmentation fault (exit 139) before its first time point. Two instances of the
counter wrapper alone do the same (`... for instance a.x2.acnt.`, exit 139). The same deck
with only one of the instances runs to its end.

**Cause.** ngspice 45 here does not survive a second d_cosim instance in one process, whatever
simulator each one runs (Verilator and Icarus together, or two of the same library). The
warning comes from the second instance's setup; the crash follows it. The loop needs its logic
as a d_cosim instance, so nothing else in the deck may be one.

**Fix.** The behavioural counter (behav/counter.sp) is now gate level: XSPICE d_dff, d_and,
d_or, d_xor, d_inverter, d_buffer and bridges, register for register the Verilog model, with
60 ps clock-to-Q and the time-out and release counts decoded from the fcw pins by gates. The
deck above with this counter in place of the wrapper runs to its end (exit 0; first CKR rise at
1.5765 ns, CKR and CKT reach 1.2 V). Run on seven cases (FCW 40 at 2.0 GHz and FCW 32 at
1.6 GHz; CMP 3 ns after REF, no CMP, CMP swept from before the time-out to after the release,
REF and CMP edges walked through CKC edges), 24 REF cycles each, against the Verilog model in a
separate run: every edge of ckr, ckt, pre, ovf, cnt_r and cnt_t is there in both, at most
1.5 ps apart (1 ps of it the d_cosim wrapper's own output delay). Counter_behav.v stays as the
timing reference.
