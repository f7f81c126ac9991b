# Trim: tail-current legs cannot give the range with even steps

## What was seen

With the trim as current legs in the buffer tail, the edge delay goes as 1/I, so the step at code 0 is several times the step at code 14. Reaching ±3 % of duty at 450 MHz by codes 0 and 14, while no step exceeds 0.8 % at 550 MHz, needs a fixed tail of about 39 leg units and a current-set delay of about 240 ps at code 8. That is the slow slewing buffer that failed at the slow corner (doubler-slow-corner.md).

## Fix

The tail current is now fixed, and the trim switches binary MOS capacitors on node a, the mirror output of each half. Each leg is an NMOS whose gate is node a and whose source and drain sit on its trim bit, built from unit fingers of 1.1 um by 0.13 um. A low bit leaves the channel inverted and the capacitance on node a, and a high bit depletes it, so a higher code moves both X edges earlier. The delay is linear in the code, and the slewing current comes from vbn_buffer at the ring tail's length, so the step in picoseconds follows the ring's current over corners.

bench/doubler.spice at tt gives steps of 6.39 ps (code 0 to 1), 6.55 ps (7 to 8), 6.60 ps (8 to 9) and 6.66 ps (14 to 15).
