# Pump bias settled for 300 ns after the loop bench's supply ramp

With the phase-step comparison in place, the loop bench at tt (`python -m filar.loop --corner tt`, 1.0 us run, 2026-12-22) showed that the growth of the error from 1.0 ns to 2.5 ns after power-up is not a property of the loop. The ring followed the curve of its own ring runs within 0.15 % from the second divider period on. The pump did not. Over each of the first nine reference periods the filter took a net charge of +2 to +19 fC, where up pulses of 1.3 to 2.9 ns at 19 uA should have removed 17 to 47 fC. The up current was missing until about 200 ns, overshot until 260 ns and matched the pulse widths from 280 ns on. A model started from the run's state at 58 ns pulled the error in at once, and the comparison read 231 %.

The cause is the start of the pump's bias from the supply ramp. vbn, vbcn and vbcp each sit on a 36 × 36 um cap_cmim (1.9 pF) bypass, charged through bias branches of a few microamperes. A pump-only deck at tt (cp and lpf, supplies ramped over 1 ns, up and dn low through kit buffers) gave vbn 2 mV at 40 ns, 0.60 V at 200 ns and 0.356 V from 300 ns on, and vbcn 0.44 V at 250 ns and 0.585 V at 400 ns against its operating point of 0.618 V. The NMOS mirror and cascode carry the up current, so up is lost first.

The loop bench therefore starts the pump's bias nodes at their operating point, read from the .op that also gives the hold voltage, in the same way as it presets vctrl and C1. The supply ramp carries a node that is bypassed to vdd (vbp, vbcp) up with it, so such a node is preset vdd below its operating point. The dump node is preset at the lock voltage. In the pump-only deck vbn, vbcn, vbp and vbcp then lie within 35 mV of their operating points right after the ramp (the OTA output within 0.1 V), every node lies within 20 mV from 40 ns on, and within 2 mV at 300 ns. The IP is unchanged.

In the chip the band search runs for several microseconds under vc_hold before the loop closes, so the bias has settled by the release. A power-up that closes the loop sooner than about 0.5 us after the supply rises would meet the missing up current.
