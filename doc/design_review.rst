Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case that they worked through by hand, with the fix taken into the
plan and the test or run that covers it. "Not yet built" means that the covering test belongs to a
part that is still on the pending list (signoff/pending), where the same item is listed.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The binary band search keeps the last band that is still too fast, so lock lands up to 14.6 %
       from the band's centre, and at slow and divide-by-11 vctrl must pass the window's edge, where the
       gain and the bandwidth collapse.
     - fatal
     - After the search, bands b and b+1 are counted over 64 reference cycles and the nearer is kept;
       vc_hold sits at the voltage that splits the band's span; each band spans at least ±10 % with a
       nearly linear slope.
     - The loop bench replays this search on the ring's measured frequencies at the hold voltage
       before it presets vctrl. The logic bench's case band_edge puts band 3 at the hold voltage 1 %
       slow of the target and band 2 about 9 % fast, and checks that band 3 is kept. The model bench
       prints bandwidth and phase margin at each ratio's searched lock point at every corner.
   * - R2
     - The trim search truncates, so the duty cycle can sit a whole step low, and the step shrinks
       about 2.4 times from slow to fast.
     - serious
     - Detector threshold half a step above 50 %; legs sized for a 0.3 to 0.8 % step at every corner;
       X buffer bias taken from the ring's replica bias.
     - The detector's reference is set at 50.4 % of vddo in the dcd schematic. The duty bench
       (filar/duty.py) prints the largest step and the range left at every corner and sample in CI.
   * - R3
     - A static XOR passes Y's two edges through different stages, a 1.6 to 2.4 % even/odd duty split
       that neither the detector nor the trim can see.
     - serious
     - True and complement buffer outputs; a doubler whose four transitions pass through matched
       paths, within 3 ps at every corner.
     - Doubler bench (bench/doubler.spice) of the four path delays at tt, slow and fast. The duty
       bench judges even and odd cycles apart in CI.
   * - R4
     - The detector compares D·vddo with vdd/2, so the trim settles at vdd/(2·vddo), 45.2 % in the
       worst case of the two supplies.
     - serious
     - The reference divider is on vddo and the driver's ground.
     - dcd schematic. make duty-supplies runs the duty bench with vddo 5 % above and below vdd; at
       tt the search ended at 50.22 % and 50.23 % (datasheet, Driver supply apart from vdd).
   * - R5
     - A closed trim search in a transient costs 4.6 to 7 CPU hours for 24 samples.
     - serious
     - The duty bench steps the trim in one transient and replays the search on the figures; the
       closed search is a make target at tt.
     - The duty bench in CI and make duty-closed, which settled on code 9 at 50.50 % at tt. Two ring
       staircases find a sample's lock point, and a sample costs about 5.5 minutes against the
       planned 2.5.
   * - R6
     - A 2.5 us loop run costs about 23 minutes a corner, and the loop bench also ran the whole model
       bench first.
     - serious
     - 1.5 us run; the loop bench runs only the model's fit, and measures only the bands that its
       search visits (doc/notes/loop-bench-cost.md).
     - Loop bench CPU time at every corner, printed by the bench and recorded in the README and
       doc/attempts.md (R17 below).
   * - R7
     - Phase margin falls to 48° at the top of the bandwidth window once 1 ns of edge delay and a
       50 MHz pole in the replica bias are counted.
     - serious
     - C1 15 pF, C2 0.20 pF; replica bias faster than 100 MHz at slow; Icp from an rppd reference;
       the model fits edge delay and the vctrl-to-frequency response.
     - lpf and cp schematics carry these values. The model bench fits the edge delay (1.2 to 1.6 ns)
       and the pole (161 to 333 MHz) and prints the phase margin at every corner.
   * - R8
     - A search ending on an end code sets band_fail unmeasured, and a ring out of range leaves LOCK
       waiting for ever.
     - serious
     - LOCK gives up after 8 windows with lock_fail; band_fail only then at an end band; trim_fail only
       when an extra strobe repeats the decision; the sequence always reaches RUN.
     - Logic bench cases ring_too_slow and ring_too_fast (lock_fail and band_fail at bands 0 and 7,
       RUN 793 reference cycles after reset), comparator_stuck_low and trim_cannot_converge
       (comparator below and above threshold at every code), nsel_write_in_every_state and
       reset_in_every_state.
   * - R9
     - One 50 ns RC leaves 5 to 7 mV of ripple at a strobe that always samples the same point.
     - minor
     - Two 25 ns sections; detector budget 0.5 % with offset sigma under 1 mV.
     - dcd bench (bench/dcd.spice) prints the ripple at the strobe and the threshold.
   * - R10
     - An X tap duty error of 0.7 % gives a 25 to 31 ps step between adjacent periods.
     - minor
     - X buffer within 50 ± 0.45 %.
     - Doubler bench prints the X buffer duty. The duty bench prints period_step in CI.
   * - R11
     - The filter resistor's noise at 125 C adds 2.0 ps that the jitter budget left out.
     - minor
     - Budget 2.7 ps; the noise model carries the resistor and the pump.
     - The jitter estimate (filar/noise.py) carries both: 1.99 ps from the resistor and 2.24 ps from the pump at slow, plotted by source in doc/phase_noise.png. The model bench does not call it yet.
   * - R12
     - A one-slope model of the curved f(vctrl) differs from the loop by 11 % of a 2 ns step.
     - minor
     - The time-domain model uses the measured curve; the step is 1 ns.
     - The time-domain model steps on the ring's measured curve, and the loop bench compares it with
       the transistors (R16 below).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At slow and divide-by-11, a release of vc_hold with nearly a full reference cycle of error lets
       the pump pull vctrl to ground, where the ring runs faster than the 650 MHz that the plan asked of
       the divider. A divider that drops pulses makes fb_clk look slow, and the loop latches with vctrl
       at ground.
     - serious
     - The divider counts correctly to 1.4 GHz at slow (2.0 GHz at tt), above the ring's fastest, which
       is 862 MHz at slow in band 0 with vctrl at ground (785 MHz at tt, 759 MHz at fast).
     - bench/acquisition.spice (divider behind the ring, buffers and AND at vctrl = 0, band 0, ratios
       9 to 11) counts exactly at tt, slow and fast, after the AND was widened and tapered.
       make acquisition CORNER=slow releases vc_hold after a 21 ns up pulse in the band that only just
       reaches 550 MHz: vctrl falls to 0.07 V, the divider keeps counting and the loop pulls back
       (doc/loop.md).
   * - S2
     - A ring stuck 1 % slow gives 63 or 64 edges in every 64-cycle window, so the loss-of-lock test
       (a window off by 2) never fires while the loop slips a cycle every 2 us.
     - serious
     - The lock detector keeps the running difference of the fb_clk and reference counts from the
       start of lock qualification through RUN, and clears locked when it leaves ±1.
     - Logic bench case slow_slip_sets_lost_lock: the ring stuck 1 % fast in RUN sets lost_lock
       within 400 reference cycles. The same case fails on a copy whose running difference is
       cleared every 64 cycles.
   * - S3
     - A band chosen cold leaves little of the control window for drift to hot and across the supply
       range, and no bench looked at a fixed band over temperature.
     - serious
     - The ring's tail reference is a supply ratio across rppd with a constant-gm share, and the
       control slope is set by a resistor (R13 below).
     - The ring bench's drift row (ring_drift), at each corner's process and supply. Met at tt and
       slow; open at fast and listed.
   * - S4
     - When the right trim code is 15, every decision reads 0 and the extra strobe at code 15 repeats
       it, so trim_fail is set on a good part.
     - minor
     - The legs reach the ±3 % range by code 14 at every corner; a result of 15 means out of range;
       the logic bench tests final codes 0, 14 and 15.
     - Leg sizing in the buffer; logic bench cases trim_final_code_0, trim_final_code_14 and
       trim_final_code_15.

Findings on the first closed loop
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At a fixed band and vctrl the ring moved 23 to 59 % from -40 to 125 C, because the
       constant-gm core and the PMOS V-to-I both raised the tail current with temperature, so a band
       chosen cold could not hold lock hot.
     - serious
     - vco_bias takes most of its tail current from vdd/4 copied across rppd, keeps a constant-gm
       share that holds the replica's swing cold, and sets the control slope with a resistor
       (doc/notes/vco-bias-temperature.md).
     - Ring bench row ring_drift at every corner: the band that the search picks at one temperature
       end must hold every ratio's target inside the window at the other end, both ways. Met at tt
       and slow; at ff and 125 C the ring still runs 32 % fast and the row is open (signoff/pending).
   * - R14
     - The tap buffers' 1.5/0.13 um input pairs gave 0.8 to 1.1 % sigma of duty on each tap against
       the 0.2 % that the duty row needs.
     - serious
     - Not fixed. A buffer with every offset-bearing device at L = 0.26 um and three times the tail
       current gave 0.31 to 0.58 %, still over the budget, and adds 40 fF to each ring node; it waits
       for the ring to be re-centred (doc/notes/buffer-offset.md).
     - Mismatch probe bench/buffer_mismatch.spice over 12 seeds (filar/mismatch.py) and the duty
       bench (filar/duty.py) in CI, whose even and odd cycles split by up to 4.6 % of duty. Listed.
   * - R15
     - The schematic's f_high at fast was 661.5 MHz, too little for the layout to take 20 % from.
     - serious
     - The reworked bias and bank give f_high of 830 to 841 MHz and f_low of 288 to 306 MHz at
       every corner.
     - Ring bench rows ring_low, ring_high and band_overlap at tt, slow and fast; the drawn ring's
       rows in signoff/vco.limits.toml come with the layout.
   * - R16
     - The loop bench's run from power-up is no clean step, so a model started from a clean 1 ns
       step would disagree with it by about 130 %.
     - serious
     - The loop bench presets the pump's bias at its operating point and starts the model from the
       run's phase error, vctrl and C1 voltage at the first reference edge after 30 ns (doc/loop.md).
     - Row model_agreement at every corner. It reads 28 to 45 %, because the transistors pull in
       faster than the block fits say in the first periods; open and listed.
   * - R17
     - The loop bench took 1619 s at tt against 1800 s before any model fit or extracted vco.
     - serious
     - A 1.2 us main run, ring runs ended by a known slower band, an inverter for the counter's
       clock pin, and the lean fit of filar/fit.py inside the bench.
     - The loop bench prints its CPU time at every corner: 1064 to 1157 s with its fit
       (doc/attempts.md).
   * - R18
     - At ff, 1.14 V and 125 C band 7 stayed at 480.9 MHz at the top of the window, so the divide-by-9
       target lay in no band.
     - serious
     - The bias of R13.
     - Ring bench at that crossing: band 7 reaches 419.5 MHz, under 430 MHz, but without the 20 %
       that the layout will take, and ring_drift misses there by 0.159 V. At ss with bcs passives
       band 7 tops at 460.0 MHz, so divide by 9 finds no band there (ring-passive-crossing.md).
       Listed under corner-crossings.
