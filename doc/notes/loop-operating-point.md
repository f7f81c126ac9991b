# Operating point of the whole loop

The first runs of the loop bench at tt stopped before the transient. With vdd already up at time zero, ngspice could not find an operating point for the ring deck with the TSPC divider on it: gmin stepping and source stepping both failed, and the transient operating point ended with "timestep too small" at a bench buffer (run build/run/loop-tt, deck ring_b0_0.601). The divider's dynamic nodes have no DC path while its clock stands still, which is the same cause that the ring bench met (vco-bench-divider-op.md).

The loop bench now ramps the IP's supplies vdd and vddo from zero over 1 ns, as a chip powers up, while the bench cells stay on their own supply. The operating point is then trivial, the ring starts by itself on the ramp, and .ic presets only vctrl and the filter capacitor's node at the lock voltage. The hold voltage is still found at a steady supply, because the pump and the filter alone have a clean operating point.

A second start-up effect showed in the behavioural loop with the transistor pfd: with the supply up at time zero, the PFD's operating point had dn asserted (build/run/swap/pfd-tt, start.log), so the pump charged vctrl from the first instant and the first reference edge met a phase error of 2.5 ns instead of 1 ns. The swap runs now preset up and dn low, and the loop bench starts the PFD from the power ramp.
