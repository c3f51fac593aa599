Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below was worked through a concrete failing
case, fixed in the plan, and given a test or run. A second reading of the plan added
cases C1 to C3. The last column gives what that run showed on the first transistor
design, on the schematic. Figures of the locked rows and of ``ramp`` come from the CI
run of this version. The other runs were made once with ``signoff sim
signoff/kradroop.toml BENCH --corner C``, after ``make review``, which builds the
variant netlists that ``tail_kickback`` needs.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - An uncompensated 12 kΩ divider has 3 kΩ and about 1 pF on VDIV (τ = 3 ns), so one
       or two registered codes after each droop are wrong.
     - serious
     - MIM across each half in the ratio of the resistors, with the lower half's MIM,
       gates and wire equal to the upper half's MIM.
     - ``droop`` at tt (row function_typical), and ``divider_step`` at each corner.
     - ``droop`` at tt: no code error in 69 conversions. ``divider_step``: VDIV is within 2.5 mV (5 mV of rail) of its final
       value at the first sample after a 50 or 200 mV step at tt, ss_hot and ff_cold.
       At ss_cold a 200 mV step needs a second sample (5.4 ns), so one code after a
       fast 200 mV droop would be late there. The larger MIM of K3 closed it, and every
       step now settles at the first sample (row divider_settling).
   * - R2
     - The two pairs' gate charges cannot cancel across supply and taps, and seven
       comparators put up to 80 fC on VDIV.
     - serious
     - About 8 pF on VDIV, and tap networks matched to a seventh of VDIV's, so the
       kick is common-mode at the deciding comparator.
     - ``kickback`` at taps 1, 4 and 7 at every corner (rows kickback_ladder and
       kickback_input), and ``ramp`` at every corner (row thresholds).
     - The kick at the worst tap is 12.4 to 26.8 mV and at VDIV 4.2 to 28.3 mV over the
       corners and taps, worst at ff_cold, so the 10 mV limit is missed and stands in
       the pending list. P1 brought both rows under the limit, and they are met in CI
       (README, Results). The ramp thresholds lie within 1.34 to 1.55 mV of ideal at
       every corner, so the kick that is left while a comparator decides is common-mode
       as planned.
   * - R3
     - A standard pfet_01v8 pair is off at ss, 1.62 V and -20 C across the whole tap
       range.
     - serious
     - PMOS pair in pfet_01v8_lvt.
     - ``pair_currents`` at ss_cold.
     - Both pairs conduct at both ends of the range: NMOS 19.1 µA and PMOS 41.7 µA at
       0.75 V, NMOS 68.5 µA and PMOS 10.5 µA at 0.90 V.
   * - R4
     - A PMOS tail that conducts in reset makes the two kicks add.
     - serious
     - Both pairs conduct in evaluation, so the NMOS drains fall while the PMOS drains
       rise.
     - ``tail_kickback`` at tt, with every comparator's NMOS or PMOS tail held off in
       turn (worst of VDIV and the seven taps).
     - Both pairs 13.7, 13.6 and 13.5 mV at taps 1, 4 and 7, against 24.1, 24.6 and
       25.2 mV with the NMOS pair alone and 30.2, 30.2 and 30.3 mV with the PMOS pair
       alone.
   * - R5
     - A CLKBIAS string of a few microamps halves the swing under the load of fourteen
       gates.
     - serious
     - A string of about 23 kΩ with 1.94 pF on each level, taps set so the loaded levels
       land just outside 0.44 and 0.56 VDD.
     - ``kickback`` and ``clkbias_levels`` print both settled levels at every corner,
       with all seven comparators as the load.
     - ``clkbias_levels``: reset level 0.565, 0.566, 0.563 and 0.566 VDD and evaluation
       level 0.433, 0.433, 0.435 and 0.431 VDD at tt, ss_cold, ss_hot and ff_cold.
       ``kickback`` in CI: reset level 0.560 to 0.565 VDD and evaluation level 0.433 to
       0.436 VDD over the corners and taps.
   * - R6
     - Neither a standard NMOS nor PMOS switch passes 0.56 VDD at ss_cold.
     - serious
     - LVT transmission gates, with each PMOS well on the level that it passes.
     - ``clkbias_levels`` prints the worst distance from each level 1.5 ns after every
       edge.
     - ``clkbias_levels``: 2.6, 3.6, 7.5 and 3.2 mV at tt, ss_cold, ss_hot and ff_cold.
       ``kickback`` in CI, worst of the taps: 2.8, 6.4, 8.1 and 3.4 mV. ss_hot, and
       ss_cold with the input at tap 1, miss the 5 mV aim, because the PMOS
       preamplifier's drains fall about 1.2 ns after the reset edge and pull CLKBIAS
       through the discharge devices' drain capacitance. This still stands: the 5 mV aim
       is no row, and the distance was not run again on the drawn core.
   * - R7
     - A band between the bridge thresholds gives x, and a rising clock then makes two
       posedges in Verilog.
     - serious
     - in_low equal to in_high at half the supply, every XSPICE delay 10 ps, vector
       ports most significant bit first.
     - ``tests/test_encoder_cosim.py`` at 1.62, 1.8 and 1.98 V.
     - Passes: a THERM step just after a CLKD edge changes the code on the second CLKD
       edge, and a band between the thresholds was seen to move it one edge early.
   * - R8
     - Capturing THERM on the evaluating edge races the next decision at ff_cold.
     - moderate
     - CLKD is CLKB delayed to about 0.7 of a period after CLK rises.
     - ``ramp`` prints the least THERM setup and hold against CLKD at every corner. The
       encoder's flow with those input delays is not built yet.
     - THERM settles at least 1.82, 1.29, 1.57 and 1.92 ns before the capturing CLKD edge and changes at least 2.06, 2.28, 2.17 and 1.99 ns after the edge before it, at tt, ss_cold, ss_hot and ff_cold. CLKD rises 2.81, 3.11, 3.13 and 2.59 ns after CLK at tt, ss_cold,
       ss_hot and ff_cold (``clkbias_levels``).
   * - C1
     - No run checks recovery from a large input at the slow corners: a 1 mV decision
       right after 150 mV of the other sign may follow the old decision.
     - serious
     - ``comparator_delay`` precedes each 1 mV decision with a 150 mV conversion of the
       other sign, both ways, and a wrong decision sets the delay to 1000 ns.
     - Row recovery (``comparator_delay.wrong_decisions``, at most 0) at every corner and
       common mode.
     - No wrong decision at any corner or common mode, and the slowest of these 1 mV
       decisions takes 1.32 ns (ss_cold, 0.825 V).
   * - C2
     - CODE has no defined capture clock, and CLKD's delay moves by corner, so a receiver
       on CLKIN may catch a code while it changes.
     - moderate
     - CLKD is a port of the front end beside CODE. CODE is launched on the rising edge
       of CLKD and captured on the next one (README, Interface).
     - CLKD delay at each corner (``clkbias_levels``), and ``encoder_flow`` with CODE's
       output delay against the next rising CLKD edge (1.0 ns of setup and 0.3 ns of hold
       for the receiver) and THERM's input delays from the ramp's arrivals.
     - The CLKD delay spreads over 0.54 ns (2.59 to 3.13 ns). The routed encoder has
       0.114 ns of setup slack (THERM input, slow corner) and 0.224 ns of hold slack
       (CODE output, fast corner), with no routing violation.
   * - C3
     - The encoder's power is never counted, and its supply is undefined.
     - moderate
     - The encoder runs from VDDA, and the droop record runs the routed encoder as the
       kit's cells on transistors, so its power is in ``power_mw``.
     - ``droop`` at tt (row power).
     - The encoder draws 0.18 mW (0.35 mW by OpenSTA from the Liberty files), and the
       power row reads 3.87 mW against 3.5 mW with the comparator's low-threshold second
       stages (3.545 mW with the second floorplan before them, 3.77 mW with the first),
       which stands in the pending list.

Checked and found sound in the plan: the NAND latch's hold and set sense, the tap order
and thresholds, the majority correction of single bubbles, the power split and the noise
budget. The CPU time of a ramp at 1 mV of rail a conversion was taken to be a few
minutes, but the whole converter ramps for 2.9 µs and took 18 minutes at tt alone and
about 30 minutes at each corner with the other benches running, which makes it the
longest part of CI.

Review of the first cut
-----------------------

The first transistor design was read as a designer would at a review: its netlists, its
CI figures, and the waveforms of ``comparator_delay`` at tt and ss_cold. The figures in
the last column are from the schematic runs named there, with the CLKBIAS generator
extracted, unless they say that the comparator was extracted too. The CI run of this
version repeats the locked rows with both cells extracted (README, Results).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - P1
     - The plan's kickback arithmetic sat on the limit: 80 fC on 8 pF is 10 mV, and 12 fC
       on a tap's 1.14 pF is 10.5 mV. The first cut measured 12 to 28 mV.
     - serious
     - A charge budget (design notes, Kickback charge budget), the pairs balanced between
       ff_cold at tap 1 and ss_cold at tap 7, and 49 pF on VDIV with 7 pF on each tap.
     - ``kickback`` at every corner and taps 1, 4 and 7 (rows kickback_ladder and
       kickback_input); ``kick_charge`` at tt, ss_cold, ff_cold and fs for the budget.
     - Schematic: 5.70 mV on the worst tap and 6.12 mV on VDIV (ff_cold, tap 1), 2.8 to
       6.1 mV over the corners and taps. With the comparator extracted: 6.28 and 6.71 mV
       for the first floorplan, 6.11 and 6.52 mV for the second, 6.42 and 6.82 mV with
       the low-threshold second stages (``signoff sim signoff/kradroop.toml kickback
       --corner C --at tap=T``); 5.95 and 6.37 mV on their schematic at ff_cold and
       tap 1.
   * - P2
     - A full ramp at 1 mV a conversion took 18 minutes at tt and about 30 at each corner.
     - moderate
     - The ramp steps 1 mV a conversion only within 4 mV of each threshold and 4 mV out
       to 16 mV, and jumps inside the bins between them (217 conversions instead of 730).
     - CI time on 8 cores.
     - With 469 conversions (1 mV through each 16 mV window) the ramp took 8.6 minutes at
       tt in one run on the schematic, against 13 minutes for the full ramp. With 217 it
       took 25.6 minutes at tt with the extracted comparator on a slower host, against
       66.6 minutes for 469 in the CI run before on that host, and gave the same
       thresholds within 1 mV (``signoff sim signoff/kradroop.toml ramp --corner tt``).
   * - K1
     - The two pairs' common sources swing unequally (the PMOS source 0.56 V and the NMOS
       source 0.09 V at ff_cold), so their gate charges cancel only at one corner and tap.
       The fs crossing gave 37.7 mV.
     - serious
     - As P1. The PMOS charge follows the supply and cannot be cancelled everywhere, so
       the sizes balance the ends of the locked corners and the MIM carries the rest.
       The CLKBIAS evaluation level was not moved: a dummy PMOS on CLKB and a
       current-limited PMOS tail were tried and dropped (design notes).
     - ``kickback`` at every corner; ``kickback`` at the crossings, outside CI.
     - As P1. At the crossings, outside CI, the kick reaches 8.61 mV at fs, 1.98 V and
       -20 C (design notes, Crossings), under the limit and over the 7 mV aim.
   * - K2
     - The offset was set after the preamplifiers at 0.75 V (5.06 mV over 30 samples).
     - serious
     - An offset budget (design notes, Offset budget): the CLKBIAS devices made weak
       (1/1 µm) with a reset on CLKB, both pairs 18 µm², the PMOS path's dynamic inverter
       1.4/0.7 µm without a footer. Later the low-threshold second stages (design notes,
       Low-threshold second stages), with M19 and M21 kept at 1 µm².
     - ``offset``, 30 samples, at 0.75 and 0.90 V (row offset).
     - 30 samples on the schematic: 2.85 mV at 0.75 V and 1.86 mV at 0.90 V. The budget in
       the design notes gives 3.84 and 1.62 mV. With the comparator extracted, 4.50 and
       2.68 mV for the first floorplan and 4.33 and 2.54 mV for the second. With the
       low-threshold second stages, 3.62 and 2.20 mV extracted (row met), and 3.50 and 1.70 mV on the schematic.
   * - K3
     - After a 200 mV rail step at ss_cold VDIV needed a second sample.
     - serious
     - The larger MIM makes the comparators' gate capacitance a small part of the lower
       half (about 1.3 pF against 24 pF), so the compensation holds at every corner.
     - ``divider_step`` at every corner, now the row divider_settling (at most 4 ns).
     - VDIV is within 5 mV of rail at the first sample after every step at every corner
       (1.22 to 1.39 ns) and at every crossing.
   * - K4
     - With weak NMOS-drain resets a rail that crosses a threshold late in reset is
       judged partly on its older value.
     - moderate
     - M4 and M5 are 1/0.15 µm and refill the drains within the reset.
     - ``comparator_delay`` crosses from 150 mV to 1 mV of the other sign 0.55 ns before
       the edge, both ways, at every corner and common mode (row recovery).
     - Decided wrongly at ss_cold at 0.825 and 0.90 V with the first resets; no wrong
       decision with the new ones (``comparator_delay``, schematic, every corner and common mode). With the comparator's
       first floorplan extracted, three 1 mV decisions at ss_cold and 0.75 V came after the
       bench's 1.8 ns window and counted as wrong. With the second, none does at any corner
       or common mode (row recovery). With the low-threshold second stages the late
       crossing is the slowest 1 mV decision at ss_cold and 0.75 V (1.484 ns, against
       1.430 ns for the same input after an early crossing).
   * - K5
     - The preamplifier drains ring past the rails at the evaluating edge.
     - moderate
     - Recorded; not mended.
     - A waveform read of ``comparator_delay`` at ff_cold, 0.75 and 0.90 V.
     - fnn reaches 2.47 V and rpp -0.36 V at 1.98 V supply, above the 1.95 V to which the
       kit's 1.8 V devices are modelled. The project row overshoot now covers every node
       at every corner (F3), and the third drawing meets it.
   * - K6
     - The leaf sheets were device grids typed out by a script.
     - moderate
     - The comparator, latch, clock generator and CLKBIAS generator sheets are entered by
       hand in signal-flow order with the reason for each size beside its device. Only
       the divider and ladder, which are regular, are typed out by
       ``cells/type_support_sheets.py``.
     - Reading the sheets, and the netlists before and after, which matched device for
       device.
     - Done.

Review of the drawn core
------------------------

The converter with the comparator and the CLKBIAS generator extracted, every binding
row met but power, was read again as a designer would: the sheets, the layout script and
the extracted netlist, the benches, a power split by block and by device group, the
drains' waveforms at ff_cold, a plain StrongARM of equal input area on the same benches,
and the kickback, delay and offset benches at crossings that no locked corner holds. The
last column gives what the third drawing (design notes, Third drawing) shows. Its
figures come from the CI run of this version unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - F1
     - Power misses because both pairs run for the whole phase: seven comparators take
       2.48 mW at tt (796 fC a cycle each, 498 fC of it in reset), the clock generator
       0.82 mW, the divider 0.22 mW. Plain resizing reaches about 3.6 mW.
     - serious
     - A charge budget a cycle by device group (design notes, Charge budget a cycle). The
       divider at 24 kΩ with its compensation kept, and the latch precharge at the least
       width, were drawn. A standard-threshold tail, a resized CLKB driver and three ways
       of stopping the preamplifiers after the decision were tried and dropped.
     - Row power; the metered copy of ``comparator_block``; the 1 mV case beside six
       comparators that had stopped early, on the real VDIV.
     - Missed, in the pending list: 3.81 mW at tt (CI run). The budget puts 290 of the
       777 fC a cycle in fights and standing current. The divider saves 0.11 mW and the
       narrow precharge 12.6 µW a comparator, and the dummies on rpp and rpn and their
       inverters cost part of it back. The stopped tails save up to 56 µW a comparator
       but cost 60 to 190 ps at ss_cold, and the 1 mV decision beside six stopped
       comparators saw VDIV - TAP4 move by less than 0.05 mV.
   * - F2
     - M16, the PMOS tail, is an LVT 8/0.35 µm device whose gate swings to 0 V, so it is a
       switch and three quarters of each comparator's CLKB load.
     - moderate
     - A standard pfet_01v8 of 2 x 3.75/0.15 µm was tried with a CLKB driver sized for it.
     - ``comparator_delay`` at ss_cold and 0.75 V, row overshoot at ff_cold,
       ``clkbias_levels``.
     - Not kept. It saves 11 fC a cycle and 0.07 mW in the clock generator, but it slows the
       late crossing to 1.505 ns and pulls rpp 0.29 V below VSS at ff_cold, because it lifts
       ptail faster (design notes, Standard-threshold PMOS tail, Drains beyond the rails).
   * - F3
     - The drains leave the rails by a third of a volt at ff_cold: fnn 2.31 V, fnp
       2.25 V, the latch nodes 2.15 to 2.19 V, rpp -0.22 V.
     - serious
     - M4 and M5 released one gate delay late from a local inverter of CLKB, the
       discharge stacks reordered so that their middle nodes start high, and dummies on
       rpp and rpn filled by the late clock (design notes, Drains beyond the rails).
     - Project row overshoot: every node of comparator 4 at every corner and common mode,
       at most 0.25 V beyond either rail, with the node named.
     - Missed, in the pending list: 0.338 V (fnn above VDD, ff_cold, 0.90 V, CI run).
       Every other node stays within 0.203 V. The late release of M4 and M5 met the row
       (0.226 V) but cost the NMOS path its gain at ff_hot_low and sf_low_hot, 0.90 V,
       where three +1 mV inputs went wrong, so it was taken out again.
   * - F4
     - The delay is fixed latency with 16 ps of margin: 1.484 ns at ss_cold and 0.75 V.
     - serious
     - A delay budget by stage (design notes, Delay budget by stage). The stack order, the
       taller latch devices and the wider PMOS-path inverters.
     - Row delay at every corner and common mode; the crossings.
     - Met with 41 ps of margin: 1.459 ns at ss_cold and 0.75 V (CI run), against 1.484 ns.
       The 1.35 ns aim is missed. The budget puts 559 ps of the 954 ps at 150 mV in the
       PMOS preamplifier. Taller latch devices of 2 µm gave 1.374 ns in a scratch copy
       but do not fit row B.
   * - F5
     - The offset misses at ff_cold, where no row looks: 4.80 mV at 0.75 V over the
       project's 30 seeds.
     - serious
     - The offset budget at tt and ff_cold (design notes, Offset spread at ff_cold): the
       stages after the PMOS pair count twice as much there. Their devices were made as
       tall as the rows allow.
     - Project row offset_ff_cold (30 samples at ff_cold, 0.75 and 0.90 V, at most 4 mV);
       the same samples at ss_cold, recorded.
     - Met: 3.79 mV at ff_cold and 0.75 V (row offset_ff_cold, CI run), against 4.80 mV.
       The outliers are tails of the sum in which the stages after the PMOS pair count
       4.2 mV at ff_cold against 2.8 mV at tt. At ss_cold, 1.37 and 1.75 mV at 0.75 and 0.90 V (30 samples, ``signoff sim``, recorded
       outside CI).
   * - F6
     - Kickback's worst case is a crossing that no corner holds: 9.08 mV on tap 1 and
       9.49 mV on VDIV at fs, 1.98 V and -20 C.
     - serious
     - No change aimed at it. The power and overshoot changes were checked against it.
     - ``kickback`` at fs_high_cold in the crossings table, outside CI.
     - 9.13 mV on tap 1 and 9.55 mV on VDIV at fs_high_cold and tap 1 (design notes,
       Crossings with M4 and M5 on CLK), under the 10 mV limit and over the 9 mV aim.
