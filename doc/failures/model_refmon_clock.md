# refmon never clocked in the loop model

The logic bench's reference-loss cases need lor set after gaps of 8 and 50 reference periods at
N = 8, 12 and 16. With the loop model as first landed, lor stayed clear after every gap, while
the same RTL sets it in the logic track's Icarus tests.

The model evaluated the Verilated logic only on reference edges, and its Gray counter reached
the logic's g input only there. refmon is clocked by a bit of g (g[4] at first, g[0] now), so
during a gap it saw no edge at all and could never find the reference count standing still.

We changed `Model::ring_edge` so that the counter settles on every ring edge and the logic is
evaluated with ref_clk low whenever the count changes. The reference-domain flops see the same g
at their edges as before. A first version evaluated only when g[4] changed, and it stopped
working when refmon moved to g[0], which is why every change of the count is passed on now.
With the change, lor is set after both gaps at every N in the logic bench (model, typed-in
rings of the logic bench), and it stays clear over 10,000 locked cycles.
