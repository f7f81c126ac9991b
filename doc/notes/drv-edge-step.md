# Driver edge times need a fine time step

With the usual step cap of 50 points a cycle (18 ps at 1.1 GHz), the driver testbench gave a rise-fall difference of 4.0 ps at tt with vddo 5 % above vdd, close to the 5 ps limit. Rerun with the step capped at 2 ps, the same case gave 2.2 ps, and every 10-90 % time moved by 2 to 4 ps. The coarse step interpolates the 60 ps edges from three or four points. The driver testbench therefore caps its step at 2 ps, which costs about 5 s of CPU time for the three supply cases.
