# Ring bench operating point with the divider powered

The ring bench at first took 18 s a point, 7 s of it in the operating point, where gmin stepping failed and source stepping had to take over. The vco alone solves in 0.2 s, so the dynamic nodes of the TSPC divider were the cause. The divider and its load flip-flop are now powered from a supply that ramps from zero over the first nanosecond, as in the divider's own testbench, and the operating point solves in under 1 s. The ring itself is started from a split state by an .ic line on x_p and x_n.
