# Divider: charge sharing in the swallow stack

The first divider schematic miscounted at the fast corner with a 550 MHz input (ratio 6.3, 8.7 and 9.7 instead of 9, 10 and 11), while it counted right at typical and slow and at 1.0 GHz at every corner. The bench was bench/div.spice at fast, and a probe of the last 2/3 cell showed its first-stage node XA2 rising from 0 to 0.43 V while the cell clock was high and the node should have held low. YA2 then discharged halfway and A2 settled at 0.8 V, so the cell dropped a count.

The cause was the order of the series pull-down B and s in the AOI stage of flop A. With B next to XA and s at the foot, the node between them was charged to about vdd minus a threshold while B and XA were high, and then held there while B was low, because s is low most of the time (and always in the last cell, whose p2 is tied low). When B rose again during the hold phase, that charge was shared onto XA. The fast corner has the lowest thresholds, and the long hold phase at 550 MHz gives the half-on evaluation device time to discharge YA, which is why 1.0 GHz hid it.

The fix places the slow swallow input s next to XA and the fast input B at the foot. The stack node is then discharged in every cell cycle in which B is high, and it is isolated from XA whenever s is low. After the change the bench counts right at fast from 200 MHz to 2.5 GHz, and at slow from 300 MHz to 1.4 GHz. The same order (slow input on top, B at the foot) is used in the NAND stage of flop M.
