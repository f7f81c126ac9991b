# Pump charge after the pulse

The model's spur figure takes the net charge that the pump puts on vctrl in one reference period with ref and fb in phase. A first version of the fit integrated the pump current for 9 ns after the in-phase edge and read 0.96 fC at 0.3 V and 0.72 fC at 0.455 V at tt. The same integral over a whole 20 ns period gave 0.63 and 0.38 fC from a different pattern, so the reading depended on the window.

## Cause

The charge does not stop with the pulse. In a probe at tt (two pumps held at 0.3 V and 0.455 V, 20 ns slots, 5 ps step, 2026-12-22), the charge into vctrl after an in-phase edge read 0.16, 0.49, 0.66 and 0.83 fC at 4, 8, 12 and 18 ns at 0.3 V, and 0.29, 0.42, 0.52 and 0.63 fC at 0.455 V. The current that keeps flowing is a few tens of nA and decays over the whole period. Its source has not been traced. The dump follower and the off branches' cascode sources, which cp-net-charge.md names as the remaining error, are the likely candidates.

## Fix in the bench

The fit integrates over exactly one reference period from 1 ns before the in-phase edge, after a pattern of one in-phase slot, one up slot, one dn slot and one more in-phase slot of 10 ns each. The result is the charge that the loop must balance each period, which is what the spur sees. A step of 10 ps reads within 0.01 fC of 5 ps. The circuit is unchanged: the spur stays far inside its limit with this charge (Loop model section of the datasheet), so the tail is recorded here and not mended.
