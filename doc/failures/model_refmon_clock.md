# refmon never clocked in the loop model

The logic bench's reference-loss cases need lor set after gaps of 8 and 50 reference periods at
N = 8, 12 and 16. With the loop model as first landed, lor stayed clear after every gap, while
the same RTL sets it in the logic's Icarus tests.

The model evaluated the Verilated logic only on reference edges, and its Gray counter reached
the logic's g input only there. refmon is clocked by a bit of g (g[4] at first, g[0] now), so
during a gap it saw no edge at all and could never find the reference count standing still.

We first changed `Model::ring_edge` to evaluate the logic whenever g[4] changed, which stopped
working when refmon moved to g[0], and then on every change of the count. A later
rework of the model passes the count to the logic on every ring edge, so our change was dropped
when we merged it. On that model, lor is set after both gaps at every N in the logic bench, and it
stays clear over 10,000 locked cycles (model, typed-in rings of the logic bench).
