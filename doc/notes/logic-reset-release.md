# A register write right after reset is lost

In the first cocotb runs, a CTRL write that set divide-by-11 in the cycle after rst_n was released had no effect, and the loop locked at divide-by-10. The release of rst_n reaches the reference domain through two flip-flops, so the registers stay in reset for two more ref_in edges, and the write was latched at the second of them while they were still held.

This is how the synchroniser is meant to work, so the RTL was not changed. The bench waits three reference cycles after the release before it writes, and the datasheet tells you to wait at least two. The same runs read STATUS wrongly in the cycle of a write, because the bus then points at the written register; the bench now keeps the previous STATUS for that cycle.
