Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
and the design was reviewed again after its first closed loop, after it landed, and once more
after the plan's revision. Each finding below is a failing case that a reviewer worked through,
by hand or with short runs of their own, with the fix taken into the plan and the test or run
that covers it. "Not built yet" in a row means that its covering test belongs to a part that
is still to be built, and the row names the line of the pending list (signoff/pending) that
carries it, or says that no line does yet.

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
     - The lpf and cp schematics carry C1, the rppd reference and a C2 of 0.15 pF; with the vco's
       vctrl load the model bench's fit reads C2 as 0.28 to 0.37 pF over the corners (datasheet,
       Loop model), not the planned 0.20 pF. The model bench fits the edge delay (1.2 to 1.6 ns)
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
     - The jitter estimate (filar/noise.py) carries both, and the model bench calls it with its own
       fit at slow. Their parts of the first estimate, on the first ring bias, are in
       doc/attempts.md (jitter, row 0). doc/phase_noise.png plots that first estimate by source and
       has not been redrawn on the present bias.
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

Findings on the landed design
-----------------------------

The landed design, with its CI run on commit 00f0fbe, was read again part by part: the jitter
estimate, the duty path, the model, the logic, the drawn vco, the circuits, and CI with its
configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The jitter row reads 117.8 ps at slow against 15 ps (model bench, CI on commit 4c601c9),
       and the estimate holds up under a separate reckoning of the bias as frequency noise. The bias
       reaches every cell at once through vbp and vbn, its replica load M14 gives about half of
       the ring's noise (mostly flicker), and the control V-to-I alone gives 14 ps. No sizing or
       bias-line filter inside the present bias topology closes the gap.
     - fatal
     - Split the tail current into a fixed share from a large, matched reference behind a 10 to
       30 kHz filter with a precharge switch, and a control share under 55 nV/√Hz at vctrl; make
       the cells about 6 dB quieter; budget 10 ps.
     - Not built yet (the rebuilt ring bias). The jitter row at slow, with phase noise split into
       the bias, the control path and the cells, is listed under filar_twin:spec:jitter in
       signoff/pending.
   * - R20
     - At a fixed band and vctrl the ring moves by -14.9 to +14.0 % over eight mismatch samples at
       tt (duty bench staircase, CI on commit f39eb65). The diode M9 behind all four tails gives 4 % sigma of every cell's current alone, so a
       slow sample of the drawn ring can miss ring_high or fail to reach 550 MHz.
     - serious
     - The fixed share's diode and tails at 16 times the area in a common-centroid pattern, the
       replica and amplifier pairs 4 to 9 times larger, and a sigma under 2.5 % at a fixed band and
       vctrl.
     - Not built yet (the rebuilt ring bias). The duty bench's print of each sample's ring
       frequency and ring_high on the extracted vco with 3σ in hand are listed under
       ring-mismatch-spread in signoff/pending.
   * - R21
     - The switch nodes of the band bank float when their bit is off, so a band's frequency
       depends on the bits switched before it. In the review's staircase through bands 0 to 7,
       bands 2, 4, 5 and 6 read 0.14 to 0.74 % low after a bit turned off, while every bench measures bands from power-up and the search toggles
       bits.
     - serious
     - A pull-up on every switch node of vco_bank, gated by the inverse of its bit, so that an off
       switch node sits at a defined level.
     - The band-switch run (bench/band_switch.spice) steps the bits as the search does and
       compares each band with its run from power-up; it is reported in the datasheet's section
       Band switching. The ring rows at every corner cover the bank with the pull-ups in place.
   * - R22
     - In the review's run of the extracted ring at ff, 1.26 V and -40 C with wcs passives, band 0
       reaches only 484.7 MHz at the window's low end,
       so divide-by-10 and divide-by-11 find no band. The layout took 23 to 28 % against the 20 %
       allowed, and the fixed 8 fF stand-in for wiring in vco_bank is still drawn.
     - serious
     - No stand-in, the buffer inputs placed under their pins, and a wider bank span, so that the
       drawn ring covers 430 to 570 MHz at every corner, at the four crossings and for a 3σ
       sample.
     - Not built yet (the rebuilt ring bias and bank). The vco ring rows in CI and the extracted
       ring at the four crossings are listed under vco-layout-in-benches and corner-crossings in
       signoff/pending.
   * - R23
     - The trim moves both X edges, and the detector sees only the mean of the two output cycles,
       so nothing corrects Y's own duty error, which splits the even and odd cycles. Sigma of that
       split is 1.3 to 2.0 % over the corners, and all eight samples of a corner pass with a
       chance of only 2 to 19 %.
     - fatal
     - A complementary split trim in the Y buffer, observed in split mode by a matched pair of
       flip-flops on clk_out's falling edges, searched before the mean.
     - Not built yet (the duty split). The duty row over 8 samples with the split printed before
       and after its search, and logic bench cases for the split search, are listed under
       filar_twin:spec:duty in signoff/pending.
   * - R24
     - A ring railed 0.1 to 0.4 % short of its target at an end band passes lock qualification and
       then trips lost_lock in RUN. With auto_relock it relocks for ever, and without it the
       sequence ends with neither lock_fail nor band_fail.
     - serious
     - lost_lock soon after RUN at an end band sets lock_fail (and band_fail) and ends the
       sequence; auto_relock gives up after two short locks in the same band. Finding R36 below
       replaces the time rule.
     - Not built yet (the logic's repairs). The logic bench cases of rings railed short at an end
       band are not built, and are listed under logic-end-band-slips in signoff/pending.
   * - R25
     - Of ten plausible slips planted in a copy of the logic, the logic bench caught one. Its
       harness never samples near a transition, the model's comparator answers at once, and the
       reset test never reaches TRIM or RUN.
     - serious
     - The harness predicts lost_lock from its own ±1 count; a structural check of the synthesised
       netlist (every flop reset, each synchroniser's first flop fed from its own domain); state
       lengths and strobe spacing checked; the comparator modelled with its two RC sections; the
       reset test carried through TRIM and RUN.
     - Not built yet (the logic's repairs). The ten slips as deliberate-test-bug patches, each
       applied to a copy by a pytest case, are not built, and are listed under logic-bench-slips
       in signoff/pending.
   * - R26
     - The model pulls a phase step in 1.4 to 2.7 times more slowly than the transistors. Its PFD
       clears both flip-flops one reset pulse after the later update rather than after the later
       edge, so every error smaller than the edge delay gets only one reset pulse of up current. The model also
       starts before the state it reads, and no fit carries the ring's 3.5 ns lag behind vctrl.
     - serious
     - The model's PFD clears after the later edge; the model starts where its state is read,
       after the biases settle; the ring's delay and pole are fitted from a vctrl step.
     - A model test of the reset on a late divider in tests/test_model.py, and the
       model_agreement row at every corner, met in CI on commit b61e8fd (4.36, 4.88 and 4.07 %
       at tt, slow and fast) and no longer pending.
   * - R27
     - CI took 116 min 21 s of its hard 120 on a clean clone. pytest ran alone, the two
       configurations ran one after the other, the band fault reran the ring bench at three
       corners, the drift replay ran where no row judges it, the model bench's ring runs ignored
       their bounds, and most of every ring run was its 40 ns start. Neither the flow nor the loop
       on the drawn vco would fit on top.
     - serious
     - make check runs pytest and the two configurations side by side, the whole design's with
       a job for each of its 37 runs under bench priorities (loop and model highest, duty samples
       lowest); drift is a bench of its own; the ring bench times every band at both window
       ends in one paused run a corner, every timed level checked in two halves; the duty bench
       runs its chosen band in one paused transient; decks no longer simulate twice in batch
       mode. Presets of the present bias did not shorten the start, and are not used
       (ring-one-run-curves.md). The model and drift benches time the ring in paused runs, whose
       later windows come from the run itself (ring-session-windows.md). CI took 62 min 43 s on
       commit 8baab94, 66 min 38 s on 1fce412 and 56 min 31 s on b61e8fd (doc/attempts.md, CI
       within an hour).
     - The CI wall time and each bench's CPU time in the README; the comparison of one-run curves
       with separate runs in ring-one-run-curves.md and of the duty bench's paused runs in
       duty-paused-runs.md; tests/test_ngspice.py for the single run and the paused run;
       tests/test_ring.py for the one run and the ring's paused run and its windows.
   * - R28
     - The drawing script of the replica bias assigns tracks, checks clashes and nudges devices
       until they fit, which makes it a placer and router rather than a short hand-placed script,
       and its matched pairs only abut as mirror images.
     - serious
     - Hand-placed rows with their reasons, and interdigitated or common-centroid pairs with
       dummies.
     - Not built yet (the rebuilt ring bias is drawn anew). Reading at the next review, with DRC
       and LVS; listed under bias-layout-by-hand in signoff/pending.
   * - R29
     - The quadrature spacing and the split on the drawn vco, which are why it is drawn, are never
       measured: the vco configuration judges the ring rows alone, and the duty bench runs the
       schematic, where the extracted doubler inputs carry 13 fF against a 2 fF estimate.
     - serious
     - The duty bench on the extracted vco.
     - Not built yet (the layout in the loop). The duty row on the extracted vco at every corner
       is listed under vco-layout-in-benches in signoff/pending.
   * - R30
     - At ff, 1.14 V and 125 C the pump's up and down currents differ by 2.8 to 8.5 %, because
       both reference cascodes sit in triode, and the doubler's X-to-Y offset is 8.9 ps.
     - minor
     - Cascode biases of the mirrors' own type and length, or a replica that holds up equal to
       down; an sb path of equal depth merged into the doubler's output.
     - Not built yet (the pump's cascode biases and the doubler's sb path). The pfd_cp and
       doubler benches at the crossings are listed under
       corner-crossings in signoff/pending.
   * - R31
     - The records lag the design: three jitter figures for one row, pending lines that cite
       older runs, attempt counts that include runs with no change, and comments that give a
       stale bank unit, C2 and ring run counts.
     - minor
     - Every current figure from the last CI run, named with its commit; attempts counted only
       where something changed and was run; plots redrawn by a make target from a bench's own
       run.
     - Reading at the next review. The jitter row has one figure, 117.8 ps at slow, from the model
       bench in the CI run on commit 4c601c9. Redrawing doc/phase_noise.png from a bench's own run
       is not built yet.

Findings on the revision
------------------------

The revised plan was read once more against the specification and the landed design, by hand.
Every fix below belongs to a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - Filtering only the tail reference removes about 1 dB, because the replica's own noise on
       vbp is the larger part and the swing divider alone gives -96.7 dBc/Hz at 125 C. Holding vbp
       while vctrl moves only the tail would reverse Kvco above the filter's corner, and vctrl now
       enters through the very node that the split would filter.
     - fatal
     - The slow part holds the reference, the replica's correction and the swing reference behind
       one filter; the fast part holds the swing by itself and never passes a filtered node; Kvco
       at DC and at 1 to 10 MHz has the same sign within a stated ratio, measured and carried by
       the model.
     - Not built yet (the rebuilt ring bias). A vctrl step or AC bench at every corner, and the
       jitter row with the bias split into reference, replica, swing reference and control, are
       listed under filar_twin:spec:jitter in signoff/pending.
   * - R33
     - A 4-bit Y split trim cannot give both a step under 0.3 % and a range of ±6.5 %, so slow
       samples whose split is near 3 % run out of range, and a coarser step truncates to more
       than the budget allows.
     - serious
     - Six bits of 0.21 % with a half-step offset in split mode, or fewer bits only where larger
       buffer devices bring the split's sigma down so that the bits still cover 3.5σ; 0.35 % of
       split residual in the budget.
     - Not built yet (the duty split). The duty bench's print of each sample's code and split
       after the search is listed under filar_twin:spec:duty in signoff/pending.
   * - R34
     - clk1x is high only for a quarter period just after the Y edge that clocks the pair, so a
       flip-flop pair sampling it on clk_out's falling edges reads a constant and the search runs
       to an end code. The fit's AND delay is probably off by a quarter period too.
     - serious
     - The pair samples y and yb, each high for half a period; x and xb carry identical dummy
       loads; the dcd bench prints setup and hold slack at every corner, crossing, ratio and
       driver supply; the AND delay is fitted from the Y edge that causes it.
     - Not built yet (the duty split). The dcd bench's slack figures and a fit test on a
       quarter-period case are listed under filar_twin:spec:duty in signoff/pending.
   * - R35
     - The duty bench on the drawn vco with a second staircase would take about 13 minutes a
       sample, 5.2 CPU hours for 24 samples, and CI 80 to 90 minutes.
     - serious
     - Both staircases in one transient from a preset operating point, shorter dwells, and drift
       only at the temperature end that a corner does not already cover.
     - Not built yet (the duty split and the layout in the loop). The CI wall time and each
       bench's CPU time in the README; listed under duty-bench-drawn-cost in signoff/pending.
   * - R36
     - A lost_lock soon after RUN catches a ring railed 0.1 % short only about a fifth of the
       time, because it slips only after 1/ε to 3/ε cycles, so the relock loop of R24 survives. A
       bias filter not precharged within 0.2 % by the end of BIAS would make a good part slip
       early and fail under the same rule.
     - serious
     - A slip is judged by its sign at an end band whenever it comes; auto_relock gives up after
       two lost_locks in the same band with the same sign; the precharge is within 0.2 % at the
       end of BIAS.
     - Not built yet (the logic's repairs). Logic bench cases railed 0.05, 0.1, 0.15, 0.3 and
       1 % short from several starting phases are not built, and are listed under
       logic-end-band-slips in signoff/pending.

Findings of the review of CI within an hour
-------------------------------------------

The design landed up to commit 5642c3e was read again with its clean-clone CI run: the loop
bench's lock window, the model's ring lag, the band bank's off state, CI's handling of a crash,
and the records.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - The lock row at slow reads the phase step's tail, not the locked loop. The 20 judged
       cycles lie 0.6 to 1.0 us after the 1 ns step, and a fit gives −183 ps·exp(−t/603 ns)
       − 10 ps there, so 68 of the 77 ps are tail. At fast the error still rises at the end.
       Before the step the error at slow still moves from 224 to −52 ps, so the step does not
       meet a loop at rest.
     - serious
     - Judge lock where the model's own tail is under 5 ps, print the tail beside the row, and
       take the agreement's final values from the same window.
     - The loop bench's two runs (doc/loop.md): a 3.5 us settling run with the ring and
       divider stand-in fitted at the corner judges lock 2.9 us after the step and prints
       lock_tail_ps beside lock_error_ps (0.15, 0.53 and 0.03 ps at tt, slow and fast on commit
       d7864d9), and ten reference cycles on transistors check the count and the correction's
       sign. tests/test_loop.py. The two earlier tries are in loop-settled-window.md.
   * - R38
     - The step fit cannot tell the ring's dead time from its pole, so the split moves from
       run to run while the sum is stable, and the fit starts before the ring has settled.
     - moderate
     - One total lag fitted from a step at 65 ns with a record 32 ns past it, carried in the
       model as a pure delay; the slow lag and the wrong-way start traced to their node.
     - The model bench prints fit_ring_lag_ns at every corner (3.29, 4.64 and 2.14 ns at tt,
       slow and fast), tests/test_fit.py and tests/test_steptrace.py, and the trace in
       ring-lag-trace.md, which puts most of the lag on the bias's control follower.
   * - R39
     - The band bank's off-state pull-ups (pmos 0.3/2 um, on while their bit is low) put their
       gates on the switch nodes through their channels and load the ring: 3.7 to 7 fF and 18 to
       30 uS on each ring node at 500 MHz. The drawn vco's f_high at fast fell from 606.5 to
       585.2 MHz, and the drift at fast grew from −0.645 to −0.726 V.
     - serious
     - Hold each off node through about 1 MOhm or more with under about 1 fF at the ring
       frequency that still settles within the band search's wait; a bench of the off bank's
       load at every corner and both temperature ends.
     - Partly met. The switches are now 1.8 um a unit in two fingers, which takes about 4 fF
       of off-state load off each ring node, and the gated pull-ups stay, since the gated
       minimum pmos diodes of two earlier tries cut their own load to about 1 fF but did not
       settle the switch node within the ring bench's waits (vco-bank-hold-load.md). The
       drawn vco's f_high reads 634.0, 639.3 and 615.2 MHz at tt, slow and fast in
       `signoff run -j 2 signoff/vco.toml` on commit 542964b (SIGNOFF PASS, layout fault
       caught), and the band-switching run at slow agrees with power-up within 0.033 %. The
       off bank's load bench (bench/bank_load.spice) reads 7.0 to 8.7 fF and 20 to 34 uS
       added by the pull-ups at every corner and both temperature ends, against the 1 fF
       aimed at, which stays listed under bank-off-state-load in signoff/pending. The drift
       margin at fast moved from -0.725 to -0.858 V.
   * - R40
     - A crash or time-out of the drift or duty bench passes CI, because every row they feed
       is pending or a stretch row, and make check prints the parts' logs only when every
       part has ended.
     - serious
     - ring_drift split into its met corners (tt and slow, binding) and the fast corner
       (pending); the duty bench's trim step judged as a binding row that is met; each part
       of make check printed as it ends.
     - The rows ring_drift and trim_step in signoff/filar_twin.toml, and each part's log in
       CI's output with its end time.
   * - R41
     - The records lag the last CI run: the pending list's ring-mismatch-spread cites an old
       drawn f_high, the datasheet credits two plots to commits that did not draw the committed
       copies, and R26's row still lists model_agreement as pending.
     - minor
     - Each record brought to the last CI run, and each plot named with the run that drew it.
     - Reading at the next review. ring-mismatch-spread cites the drawn vco's lowest f_high in
       its last run, the datasheet names the commits that drew lock_transient.png and
       vco_layout.png, and R26's row cites model_agreement as met.
