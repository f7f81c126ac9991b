# Input pair dummies in the tap buffer

Each input pair of vco_buffer is drawn as six fingers in one diffusion, A B B A with a dummy finger at each end. In the first drawing the dummies' gates were tied to the substrate strips, so each dummy had drain and source on node d and its gate on vss. LVS then found 22 nmos in the layout against 20 in the schematic and left nodes d_t and d_b unmatched.

## Cause

netgen kept a dummy whose drain and source were on one net and whose gate was on another, as a device that the schematic does not have. With the gate on the same net as drain and source, the next run dropped it.

## Fix

Each dummy's gate is tied to its own stripes on node d through Metal2, so the dummy is shorted and netgen drops it. The dummy stays a MOS capacitor of 0.75/0.13 um from node d to the substrate, alike in both halves, and the extracted netlist keeps it. LVS then matches 30 devices and 11 ports (`signoff run --only lvs` on a configuration of kind analog that lists this cell alone, 2026-12-23, commit 977fa25).
