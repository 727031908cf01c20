# d_cosim outputs came 1 ns late, and a vector's bits arrived reversed

**Seen.** First behavioural counter on d_cosim (a Verilog model through Verilator), open loop
at band 9, DAC 512: CKR never rose within 2 ns of the first REF edge, and with the bench's
measure points moved out it rose 1.0 ns after the CKC edge that should launch it. A toggle
flip-flop in a two-line test deck showed the same: its output 1.02 ns after the clock. Before
that, with the node lists written LSB first, CKC had reached the model's fcw[5] input.

**Cause.** d_cosim delays every output by its `delay` parameter, 1 ns unless set; the
bridges likewise default to 1 ns edges. d_cosim gives the first node of an instance's list to
the vector's leftmost bit, so a `[15:0]` vector takes its MSB first.

**Fix.** `delay=1p` on every d_cosim model and explicit 1 ps bridge delays; the logic's wrapper
declares its vectors `[0:N-1]` so the first node is index 0 (rtl/logic_cosim.sv), and the top
cell lists nodes in that order. The behavioural loop (`make behav-loop`) then locked: see
the failure note "a second d_cosim instance in one deck crashes ngspice 45" for why the behavioural counter is now gate level.
