# The model's agreement at tt misses once the loop runs at the rule's trim

**Seen.** Loop bench with the TDC fit and both runs at the trim the logic's rule leaves (the
design review's R20), the TA extracted, outside signoff, three corners side by side
(`signoff sim signoff/skaqpll.toml loop --corner C --out build/signoff/loop_C`): step_err_pct
21.65 / 32.45 / 15.10 % (tt / slow / fast) against the row's 20 %, on model_step_lsb 3.06 /
3.73 / 3.73 and model_settled_offset_lsb 0.66 / 1.20 / 0.54. At trim 8 on the schematic TA the
same comparison read 12.95 / 29.96 / 11.93 % (failure note "the settling run placed clear of
the seam: a response under 1 LSB, too small to compare"). Over the settling run's hold REF now
sits 0.74 / 1.24 / 0.99 LSB from a CKC edge, against 1.70 / 2.20 / 2.55 at trim 8.

**Cause.** Not isolated. At the rule's trim (12 / 11 / 12 at 2000 MHz) the codes are a Tc/8 wide
where trim 8's were about 8/7 of that, and the logic's locked phase, set by f0 and the code
edges, falls within about one LSB of a CKC edge, where the transistor TDC's transfer (its floor
and the retimer's late window, R11) departs most from the fit's lines that the model takes; the
settled offset between model and run (0.66 LSB at tt) is most of the figure.

**Fix.** None yet: the row stays on the pending list with these figures (missed at tt and slow,
met at fast). The model's TDC near the seam (failure note "the model's agreement with the
settling run misses at slow: the start sits at the seam") and R11's retimer are the levers.
