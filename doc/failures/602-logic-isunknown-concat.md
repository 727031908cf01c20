# logic: the bench's unknown-output check failed on defined outputs

**Seen.** The first tb_logic run reported thousands of unknown outputs after reset although
the printed values were all 0 and 1 (band 10000, dac 1000000000, tr all ones, e_out 0, valid 0).
A four-line Icarus probe showed `$isunknown({a, b})` returning 1 for two defined wires (a
5-bit and a signed 7-bit), while each alone and some other concatenations returned 0.

**Cause.** Icarus 13 misreads `$isunknown` on some concatenations of wires; the design's
outputs were defined.

**Fix.** The benches test for X or Z with the XOR of all bits, `(^v) === 1'bx`, which any X or
Z bit makes X. Run: tb_logic 63 passed, 0 failed; tb_reset 18 passed, 0 failed, and its checks
fail as they should on planted copies of the logic (a register without asynchronous reset, a
one-flop release, a wrong reset value of tr, an e_out with no reset value).
