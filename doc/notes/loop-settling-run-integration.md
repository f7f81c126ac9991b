# Settling run: integration of the stand-in's divider edge

The first settling runs gave lock errors that depended on the largest time step. At tt, with the first stand-in (fb driven straight from a B-source with 60 ps tanh edges) under trap, a 1 us run read 34, 17 and 49 ps over the same judged cycles at a largest step of 50, 100 and 200 ps, and 74 ps at 200 ps with 400 ps edges. The phase error wandered from cycle to cycle by up to 70 ps instead of following the step's tail. At 20 ps the run stopped at 79.6 ns with "Timestep too small" on vbench.

Cause: a B-source has no charge, so ngspice's truncation-error control does not see its edge. With a large step the fb edge could fall between two time points, and the PFD saw it late by up to one step.

Fix: the stand-in drives fb through 1 kOhm and 20 fF, so that the capacitor's charge makes ngspice resolve every edge, and the run integrates with gear. At tt the errors at 50 and 200 ps then agree within 16 ps over a 1 us run, and each follows the model's tail (agreement 1.6 and 2.4 %). At fast, a step of 200 ps with 40 ps edges still stopped at 726 ns with "Timestep too small" on the reference buffer, near a falling edge of fb. With 150 ps edges at 200 ps, or 40 ps edges at 100 ps, the run went through 1.2 us. The bench takes both: 150 ps edges and at most 100 ps a step.

These runs were made with a script outside the benches that called the bench's settling run with typed fits at tt and fast on 2026-12-25, before commit d338553.

A second fault was found by reading the stand-in after the first runs of the bench: the subcircuit took six points of the curve while the bench passed eight, and ngspice ignored the extra two, so the curve stayed flat above the sixth point. tests/test_loop.py now runs the stand-in at a vctrl on the curve's last segment and checks its divider's period.
