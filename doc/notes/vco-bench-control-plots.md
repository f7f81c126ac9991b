# Vectors lost across transients in the ring bench

The first ring bench kept its loop counters and tables as vectors and ran one transient per point. After the first transient, ngspice reported `vector b is not available` and the sweep stopped. Each transient opens a plot of its own and makes it current, and the vectors made by later `let` lines landed there, not beside the tables. The bench now measures in the transient's plot, carries the results out through shell variables (`set fnow = "$&f"`), switches back with `setplot const` and frees the old plot with `destroy all`. The fix was checked on a two-band run before the full sweep.
