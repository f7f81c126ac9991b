# Attempts at missed limits

Each attempt at a limit of the specification that a run missed, with what changed, the figure and the run that gave it. The lock row was met at every corner on the second attempt.

## lock (every corner), loop bench

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | reworked buffers, tapered AND, pump start-ups; ring timed 8 to 25 ns after power-up | 252.9 ps | 506.9 ps | 133.7 ps | loop bench at each corner, 2026-12-21 |
| 2 | ring timed over 16 periods from 40 ns, after its bias has settled (loop-ring-timing.md) | 15.9 ps | 41.5 ps | 35.7 ps | loop bench at each corner, 2026-12-21 |
