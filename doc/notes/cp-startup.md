# Pump bias did not start from a supply ramp

In the first transistor loop at tt the phase error grew to 10.6 ns while vctrl stayed within 3 mV of its preset: the pump delivered no current (loop bench at tt, build/run/loop-tt). The loop bench powers the IP up from zero over 1 ns, and after that ramp the pump drew 8.6 uA instead of 84 uA, where a run from a DC operating point pumped normally (build/run/lead/cpramp against cpdc).

The pump bias had two zero-current states. The reference loop's start-up was a 0.15/10 um PMOS with its gate at ground, whose current was too small to lift the OTA output past the leakage of its load, so the OTA output rested at 0.23 V with the pass device off. Once that was mended, the cascode biases still rested dead: vbcp, vbcn and vbn are each made from a current that passes a cascode biased by another of them, and the bypass capacitor from vbcp to vdd even lifted vbcp to 1.28 V during the ramp.

Both start-ups are now switched. A PMOS of 0.5/0.5 um lifts the OTA output while a sense leg on vbp (st_sense) carries no current, and an NMOS of 0.5/0.5 um pulls vbcp down while a sense leg on vbn (st2) carries none. Once the bias runs, st_sense sits at 1.11 to 1.21 V and st2 under 5 mV at tt, slow and fast, so both are off and add no offset (build/run/lead/cpst-CORNER). The pump then delivers its current after the ramp at every corner.
