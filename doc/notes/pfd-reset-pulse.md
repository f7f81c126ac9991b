# PFD reset pulse is set by the kit flip-flop

The PFD resets its two sg13g2_dfrbp_1 flip-flops through an and2 and one inverter. With ref and fb in phase, the up and dn pulses measure 427 ps at tt, 611 ps at slow and 306 ps at fast (bench/pfd_cp.spice). The target window is 150 to 250 ps, so the block misses it at every corner.

The cause is the reset path inside the flip-flop. While CLK is high, RESET_B reaches Q through the master latch, the open slave transmission gate and two inverters, all of minimum width, which takes about 330 ps at tt. A test deck with sg13g2_dfrbp_2 and a nand2 straight onto RESET_B, with no delay at all, still gave 368 ps at tt. Adding inverters only lengthens the pulse (three stages gave 469 ps), so the delay chain is one inverter.

The pulses are long enough to turn both pump switches fully on, so there is no dead zone. To reach the 150 to 250 ps window you need a flip-flop with a faster reset path (for example a transistor-level reset latch), or the window must be widened to about 300 to 650 ps. The longer pulse raises the charge that up/down mismatch leaves on the filter, which the spur figure of the model must carry.
