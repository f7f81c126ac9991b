# Divider: TSPC 2/3 chain

The divider (cell div, xschem/div.sch) is a Vaucher modulus chain of three 2/3 cells, each built from three TSPC flip-flops. It divides the ring-rate clock clk1x by 8 + 4·p2 + 2·p1 + p0. The last cell has its modulus input tied high and p2 tied low, so the chain covers 8 to 11 as drawn and 8 to 15 if p2 is brought out.

## Cell

Each cell holds the counter flops A and B and the end-of-cycle flop M, clocked by the cell input:

| Flop | Next state | Stage 1 |
|---|---|---|
| A | NOT(A OR (B AND s)) | AOI21 with a clocked pull-up |
| B | A | inverter of AB |
| M (output MB) | NOT(modin AND B) | NAND2 |

The cell divides by 3 when s = modin AND p is high at the edge where B is high, and M is high for exactly one input period of the cell in each chain cycle. M of a cell is the modin of the cell before it, and A (buffered twice) clocks the next cell. The swallow input s is formed by a kit nor2 from MB of the next cell and the inverted p, and one more nor2 forms the inverse of p1 from the code:

| nsel1 nsel0 | p1 p0 | Ratio |
|---|---|---|
| 0 0 | 0 1 | 9 |
| 0 1 | 1 0 | 10 |
| 1 0 | 1 1 | 11 |
| 1 1 | 1 0 | 10 |

The first cell is clocked by clk through a kit inv_2. clk1x is high for only a quarter of the ring period, so the first cell switches on the falling edge of clk1x. The long low phase of clk1x is then the evaluation phase of the flops, and only the precharge and the first-stage pull-up fall in the short phase.

fb is M of the first cell, retimed by clk and buffered by a kit inv_1 and buf_2. It is a positive pulse one input period wide (1.86 ns at 550 MHz).

Every counter state reaches the counting cycle, and M depends only on the counter states, so the chain has no lock-up state and needs no reset pin.

## Results

Figures from bench/div.spice (schematic with wire loads, fb loaded by a sg13g2_dfrbp_1 clock pin and 4 fF, clk formed by a kit and2_1 from two 50 % taps a quarter period apart):

| Figure | tt | slow | fast |
|---|---|---|---|
| Ratio at 550 MHz (nsel 0, 1, 2) | 9, 10, 11 | 9, 10, 11 | 9, 10, 11 |
| Ratio at 1.0 GHz (nsel 0, 1, 2) | 9, 10, 11 | 9, 10, 11 | 9, 10, 11 |
| fb pulse width at 550 MHz | 1858 ps | 1876 ps | 1849 ps |
| fb 20-80 % rise and fall at 550 MHz | 45, 40 ps | 51, 52 ps | 43, 40 ps |
| Divider current at 550 MHz | 62 to 65 uA | 58 to 61 uA | 67 to 71 uA |
| Divider power at 550 MHz | 75 to 79 uW | 66 to 70 uW | 85 to 89 uW |
| Divider power at 1.0 GHz | 135 to 143 uW | 120 to 126 uW | 153 to 161 uW |
| Highest input that counts right | 2.0 GHz | 1.4 GHz | at least 2.5 GHz |
| First failing input tried | 2.25 GHz | 1.5 GHz | none tried above 2.5 GHz |
| CPU time of the bench (one thread) | 98 s | 102 s | 89 s |

The highest input frequency comes from copies of the bench with other frequency lists. At slow, the and2_1 that forms the quarter-duty clock no longer reaches the supply above about 1.5 GHz (0.98 V of 1.14 V at 1.6 GHz), so the limit there is the input pulse width and not the flip-flops. The chain also counted right at 300 MHz at slow and 200 MHz at fast, where the dynamic nodes hold longest.

The rise and fall times are close to the time step (50 points an input period), so read them as upper bounds.

## Start-up

Every bench run ramps the supplies from zero over 1 ns with the clock running. The fb periods are right from the first period at 550 MHz and from the second at 1.0 GHz. Runs started from random flop states (fixed seed, all supplies up, uic) gave the right period from the fourth fb period at the latest, at tt (ratio 11), slow (nsel = 3, which divides by 10) and fast (ratio 9).
