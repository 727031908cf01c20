# The model's agreement with the settling run misses at slow: the start sits at the seam

**Seen.** CI's `signoff run` of this step, loop bench, row model_agreement (the model run from
the settling run's own start, `model_agreement` in benches/loop.py): step_err_pct 18.3 % at tt,
11.5 % at fast, but 127.4 % at slow (limit 20 %). At slow the run's largest response is
6.78 LSB and the model's settles 8.60 LSB (one counter period) away from the run's: the run
slips a count, the model does not. The logic's bit-exact reference, stepped on the run's
words, drives the run's code at all 58 edges, so the logic is not the cause.

**Cause.** At slow the settling run's start puts REF within about 0.12 Tc of a CKC edge (the
seam): the residue at the first REF edges after the preset reads 0.123, 0.098, 0.081, 0.004 Tc
(from CKC's edges), and the transistor TDC reads its lowest code 3 over all of them, then 11
once the residue wraps. The model's line f = floor(G r + phi_0), with G = 10.19 (the TA alone
at trim 8) and phi_0 from the TA alone, reads 4 at r = 0.12. The logic seeds its reference
accumulator from the first valid sample's phase, and one code at the seam moves the seed's
choice of locked count by a counter period: the run's logic then drives +41 codes (e = +9 half
LSB) where the model's drives -24 (e = -7), and the run relocks one count over. The
transistor TDC's floor near the seam (the residue former's runts and the comparator's floor,
failure notes "the smallest residues reach the TA as runts and read the floor code" and "a
crossing below the line moved the predicted trim from 12 to 6") is not in the model's
transfer. At tt and fast the start is away from the seam.

**Attempts.**
1. The TDC's fixed part from the TA alone plus the counter's CKR delay (the model bench's
   way): CI's figures above.
2. The fixed part fitted to the offset run's codes (its residues from CKC's edges, the TA's
   gain alone), tried on CI's waveforms outside signoff: tt 5.3 %, slow 133 % (phi_0 2.87,
   9 of 10 codes read; the offset run's slope is about 9.1 codes a Tc against the TA alone's
   10.2). Not kept: it does not mend slow, and the change is not yet tested in a whole run.
3. The count alignment taken as the value most cycles give, not the first edge's: no change
   at slow (the first edge's was right).

**Fix.** Open; row model_agreement is on the pending list with its figures. The model's TDC
needs the transistor TDC's transfer near the seam (gain and fixed part fitted together to the
offset run's walk, with its floor code, or the tdc bench's measured INL through
model.tdc.fine_code's inl_counts), and the R4 repairs that shrink the floor would shrink the
difference too.

**Read since (CI's slow waveforms of the step before, outside signoff).** The cause is the
TDC's transfer near the seam alone: with the model's TDC given the code edges that the offset
and settling runs themselves read (code 4 from r = 0.134 Tc, 5 from 0.207, 8 from 0.457, 9
from 0.575, 10 from 0.72, 11 from 0.81; a line of 9.1 codes a Tc through them, each edge's
shift in model.tdc.fine_code's table), step_err_pct is 5.3 % at slow. That uses the run being
judged, so it is a diagnosis, not a fit. The TA alone's measured crossing curve (four
residues, piecewise linear) in place of its line gives 124 %: the in-loop TDC reads code 3
up to r = 0.123 Tc where the TA alone reads 4 from r = 0.003, which puts the difference in
what the TA alone does not see (the retimer's late-data window, about 0.15 Tc at slow, and
the residue former's runts). With a comparator start tried in the step after (failure note
"ta: the comparator fires on its release at fast transistors and 125 C"; not kept) a settling
run at slow started 0.97 LSB from its lock and read 55.8 %: a step that small makes the share
large whatever the model, while the architecture asks the start for at least 2 LSB of error,
which the bench does not yet set. CI of this step: 19.9 / 127.0 / 12.6 % (tt / slow / fast).
