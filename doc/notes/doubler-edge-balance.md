# Doubler: X and Y edges pass through different devices

## What was seen

In a static XOR with true and complement inputs, clk2x rises on X edges and falls on Y edges. An output that rises is pulled up by a PMOS stack that a falling input turns on, so every X edge is timed by a falling buffer output and a PMOS stack, and every Y edge by a rising buffer output and an NMOS stack. The first doubler matched these paths by sizing at tt (within 0.35 ps), but at fast the X paths were 26 ps later than the Y paths, 17 ps of it from a buffer whose output rose sooner than it fell (bench/doubler.spice, fast).

## Fix

The doubler has two XOR gates. Gate A gives s = x xor y with the X inputs next to its output, and gate B gives sb = x xnor y with the Y inputs there. An X edge then pulls s up and sb down, and a Y edge pulls sb up and s down through devices of the same size and stack position, so the s and sb pair sees mirror-image transitions for X and Y. A weak cross-coupled inverter pair on s and sb pulls them together, and clk2x is taken from s through two inverters, with a dummy inverter on sb. The gate A pull-up width (1.3 um against 0.7 um of pull-down) sets the residual X to Y offset at tt.

In the buffer, cross-coupled inverters on the first inverter outputs (b_t, b_b) hold the two mirror-image halves together, so the rise and fall of each output move together over corners.

## What was tried

- Stronger cross-coupling on s and sb (1.6 um and 2.4 um PMOS): the s to sb offset halved, but the gates had to overcome the latch, and the path grew by about 200 ps and 200 uA (a quadrature testbench in the working folder, tt).
- Gate B wired as a second XOR by mistake: s and sb were equal, the latch held, and clk2x stayed still.
