# Behavioural stand-ins

The files in bench/behavioural/ hold one subcircuit for each block of FILAR-TWIN, with the ports of the transistor cells. They close the loop before the transistor blocks exist, and they serve as the behavioural oscillator and dividers of the settling run that the specification allows as a fallback. No signoff figure on transistors comes from them.

## Behaviour

| Cell | Behaviour |
|---|---|
| pfd | Two XSPICE flip-flops and an AND gate. Clock to output 40 ps, reset pulse 200 ps (40 ps gate, 120 ps reset chain, 40 ps reset to output). |
| cp | 20 uA sunk from vctrl while up is high and sourced while dn is high, fading within 100 mV of either rail. vc_hold high opens both and ties vctrl to mid-supply through 10 kOhm. |
| lpf | 31 kOhm in series with 15 pF, and 0.2 pF shunt. |
| vco | Phase integrator at f = 550 MHz x 1.1^(4 - b) - 330 MHz/V x (vctrl - 0.55 V), where b is the band code. clk2x is high for the first and third quarters of the ring cycle, clk1x for the second (25 % duty). Edges are 20 ps at 550 MHz. Each trim step moves the clk2x duty cycle by 0.4 % from code 8. |
| div | Four-bit synchronous counter that wraps after 9, 10 or 11 clk rising edges (nsel 0, 1, 2), with fb registered high for counts 0 to 4. fb rises 60 ps after the clk edge. |
| drv | Buffer of the input at vdd/2 onto vddo with 30 ps edges. |
| dcd | Two 25 ns RC sections average clk_out, and the result is compared with 50.4 % of vddo and latched on the rising edge of comp_clk. |

Every XSPICE delay is set, since the default of 1 ns would dominate the loop. Inputs are sensed at vdd/2 of the corner's supply parameter and outputs swing to it.

## Running the loop deck

bench/behavioural_loop.spice includes the stand-ins as behavioural/NAME.spice, relative to its run folder, so copy the folder in before you run it:

```
cd /work/main
mkdir -p build/run/WORKER && cp -r bench/behavioural build/run/WORKER/
.venv/bin/python -m filar.bench bench/behavioural_loop.spice --corner tt --run build/run/WORKER
```

tests/test_behavioural_loop.py does the same in a temporary folder and checks the lock with filar/edges.py. The deck runs at band 4 and divide by 11 at every corner, so it ignores the corner parameter ndiv.

## Simulation notes

- The XSPICE bridges sample their analog input at the simulator's time points, so an edge is seen up to one time step late. The deck limits the step to 2 ps, which keeps the phase error noise in lock near 1 ps.
- ngspice 45 returned its first argument unchanged from limit(x, 0, 1) in a B-source, so the stand-ins clamp with min and max.
- ngspice writes some time points twice around XSPICE events. filar/edges.py accepts a repeated time and rejects a time that goes back.
