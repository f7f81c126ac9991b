# Driver chain power is above its budget

The chain draws about 0.7 mW at tt and 1.1 GHz on top of the 0.79 mW that the 0.5 pF load itself takes (1.50 mW from vddo in all, driver testbench at tt). The budget was 0.3 mW. The output stage (34 um nmos, 78 um pmos) is set by the 100 ps edge limit at the slow corner with vddo 5 % low, where it gives 95 ps, and its 180 fF of gate alone costs 0.28 mW. Its drain capacitance and crowbar current and the three smaller stages make up the rest. A smaller output stage saves little (30 um nmos saves under 0.1 mW) and misses the edge limit at the slow corner, so the sizing is kept and the power table must carry about 0.7 mW for the chain.
