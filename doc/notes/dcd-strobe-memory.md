# Repeated strobes disturb the filter nodes

The detector testbench strobes comp_clk three times, 20 ns apart. The input pair's channel charge lifts both filter outputs by about 60 mV at each strobe, and the difference between the two outputs swings by 19 to 25 mV while the latch resolves (kickback_mv). The filters relax with a slowest time constant of about 65 ns, so at 20 ns spacing the next decision still sees part of the previous kick. At 50.45 % duty (0.5 mV above the threshold at tt) the three decisions read 1, 0, 1. The first decision after settling is correct, and the trim sequence strobes once per 16 reference cycles (320 ns), by which time the kick has decayed to under 1 % of its size. You must not strobe the detector faster than once per 300 ns when a decision near the threshold matters.
