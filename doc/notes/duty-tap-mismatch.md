# Tap buffer mismatch splits the output cycles

The duty bench at tt (`signoff sim signoff/filar_twin.toml duty --corner tt -j 1`, commit 99ef4f4, 2026-12-22, 3 samples of eight finished) gave a period step of 25.7 to 53.9 ps against the 20 ps stretch row, and even and odd cycles up to 2.99 % of duty apart after trim. The trim nulls only the mean, so neither figure moves with the code. Without mismatch (tt, the trim stepped in the same deck) the two kinds of cycle lie within 0.02 % of each other.

The cause is the input pairs of the tap buffers, 1.5 by 0.13 um. At the kit's 3.9 mV·um a pair has about 12.5 mV of offset sigma, and at the ring's amplitude that is 0.8 to 1.1 % of tap duty. An error of the X tap alternates the output periods (a step of twice the tap's error in time), and an error of the Y tap splits the even and odd cycles' duty. The split uses up most of the ±2 % that the duty row allows, and sample 4 misses it at tt: its code 8 centres the mean, yet the odd cycles read 47.989 % and the even ones 51.652 %. The slow corner's smaller amplitude makes it worse.

The fix is the one that the plan gives: the pairs and mirrors of both buffers sized for a tap duty sigma under 0.2 % (about 3 um² a device), with the ring re-centred for the added load. The resized buffer (buffer-offset.md) reaches 0.31 to 0.44 % at tt rather than 0.2 %, and the duty bench must be run again on it at every corner.
