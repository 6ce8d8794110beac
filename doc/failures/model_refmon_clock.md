# refmon never clocked in the loop model

The logic bench's reference-loss cases need lor set after a gap of 50 reference periods at
N = 8, 12 and 16. With the loop model as first landed, lor stayed clear after every gap, while
the same RTL sets it in the logic track's Icarus tests.

The model evaluated the Verilated logic only on reference edges, and its Gray counter reached
the logic's g input only there. refmon is clocked by g[4], so during a gap it saw no edge at all
and could never find the reference count standing still.

We changed `Model::ring_edge` so that the counter settles on every ring edge and the logic is
evaluated with ref_clk low whenever g[4] changes. The reference-domain flops see the same g at
their edges as before, so nothing else moves. With the change, lor is set after the 50-period gap
at every N in the logic bench (model, typed-in rings of the logic bench).
