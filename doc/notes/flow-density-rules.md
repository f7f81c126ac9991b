# Density rules on the routed logic alone

The platform's KLayout deck (sg13g2_minimal.lydrc) found 15 errors in the final GDS of the routed logic, one for each density rule: Activ and GatPoly fill (AFil.g/g1, AFil.g2/g3, GFil.g), the global density of Metal1 to Metal5 and of TopMetal1 and TopMetal2 (M1.j/k to M5.j/k, TM1.c/d, TM2.c/d), and the fill rules M1Fil.h/k to M5Fil.h/k. A block of 0.06 mm² cannot meet a chip's density limits on its own, and the flow's own metal fill would not reach Activ or GatPoly.

The deck's own switch densityRules=false leaves out exactly these rules, and flow/run.sh runs it so. Every other rule of the deck is checked, and the count of the deck's markers is added to the router's violations. Density is met at chip level by the kit's fill.

A second trap was met on the way. `make drc` of ORFS, called on a work folder after the SDC had changed, first reran the flow from synthesis, since the stage files depend on the SDC. flow/run.sh therefore starts from an empty work folder and calls KLayout itself once the final GDS is written.
