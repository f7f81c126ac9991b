# Time step failure in the behavioural loop

Once the reference and the codes of bench/behavioural_loop.spice were driven through kit buffer cells (sg13g2_buf_1), the run at tt stopped at 478 ns with "Timestep too small ... trouble with node vbench#branch", at a reference edge, under method=trap. A 5 fF load on ref_in did not help. The same deck under method=gear runs to 1.5 us and reads a lock error of 11.0 ps over the last 20 reference cycles (run build/run/lead/beh_b at tt). The behavioural deck therefore integrates with gear. The transistor benches keep trap.
