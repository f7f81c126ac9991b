# Asynchronous inputs left untimed in the flow's timing script

The first constraints of the routed logic cut comp_out and rst_n from the synchronisers' first stages with full false paths, and the timing script accepted any first stage that had no check. A bound on those paths was then given with set_max_delay -from each port, but OpenSTA still listed comp_sync_stage's first stage as an unconstrained endpoint, because it starts no path at an input port that has no input delay.

Both ports now get a zero input delay on ref_in, which their set_max_delay of a quarter reference period overrides, and only their hold check is cut. The timing script was tightened with it. Every endpoint must now have a setup, recovery or max delay check (a tied input aside), only the first stages may lack a hold or removal check, and a warning from check_setup fails the corner. check_setup returns the same value whether or not it warns, so the script reads the text that it prints.
