Design notes
============

Each entry is a design failure that was met while the converter was built, with
its cause and the fix that went in. Figures name the run that showed them.

Encoder under d_cosim
---------------------

Icarus time reversal
   The droop record at tt stopped with 56 errors "time reversal in Icarus Shim
   VPI". ngspice rejects an analog step after the digital simulator has already
   advanced to its end, and with a 1 ps time precision a step rejected by 7 ps
   is reported as an error. We set the encoder's precision to 100 ps
   (``timescale 1ns/100ps``). Analog steps are capped at 50 ps, so a rejected
   step never reaches back a whole tick. The bridges and d_cosim keep their
   10 ps delays, which are applied on the analog side.

Digital nodes merged with ports
   The first wrapper named its digital nodes ``therm3`` and ``code0``. ngspice
   ignores case, so they merged with the ports ``THERM3`` and ``CODE0``. Icarus
   saw x on THERM for a timestep and most codes read 7, with no error from
   ngspice. Every digital node now has a ``logic_`` prefix.

Model path lowercased
   ngspice lowercases the ``sim_args`` path, quotes included. A model that is
   not found only gives a warning about mismatched input counts, the run ends
   with exit code 0 and the codes are wrong. The signoff run links the model
   into its run folder, the pytest does the same, and the pytest treats those
   messages as failures.

One Icarus run per process
   A second encoder instance crashed ngspice, and a second transient in the same
   process hung it, because a VVP simulation cannot be run twice. A deck holds
   one encoder and runs one transient, so the converter decks use no
   ``alterparam`` loop.

Missing timescale
   Without a timescale the encoder never drove its outputs. The module keeps one.

Double clock edge (finding R7)
   A band between the bridge thresholds made the code appear one edge early,
   and the default 1 ns delays made it late when read 0.5 ns after the edge.
   in_low equals in_high at half the supply and every delay is 10 ps.

Comparator
----------

State-dependent latch load
   The NAND output latch loads the comparator outputs by an amount that depends on
   its state, which gave more than 1 mV of offset that followed the last decision.
   Two-inverter buffers now sit between the regenerative latch and OUTP and OUTN.

PMOS path reset fight
   The dynamic inverter after the PMOS preamplifier reset against its own input
   while the PMOS drain was still high, which delayed the latch reset. A footer on
   CLK now frees the reset.

PMOS pair body
   With the LVT pair's body on its tail, the well capacitance slowed the reset. The
   body now goes to VDD.

Dynamic inverter mismatch
   Minimum-size dynamic inverters dominated the offset, and one of twelve scratch
   samples at tt and 0.75 V sat at -25 mV. They are now 1 µm² (PMOS) and 0.5 µm²
   (NMOS), which brought the scratch sigma to 3.85 mV with ideal clocks.

Kickback at the reset edge
   The first, large input pairs gave a 25 mV spike at the reset edge. Smaller pairs
   (9 µm² NMOS, 12 µm² PMOS, balanced at 0.825 V) and a weak, long reset of the
   NMOS drains brought the kickback bench at tt and tap 4 from 20.6 to 13.5 mV at the
   worst tap. This still misses 10 mV, and larger pairs for offset make it worse.

Kickback at ff_cold is a phase-locked square wave
   At ff_cold and tap 4 the kickback bench reads 26.8 mV. A scratch rerun of the
   CI deck with the waveforms written out shows no single spike: VDIV and TAP4 rise
   together by about 12 mV in every evaluation phase and fall by about 10 mV in every
   reset phase, while TAP1 swings from +24 to -14 mV. The input pairs' gate charge
   changes between the phases by more than the two pairs cancel at ff_cold, and the
   networks' 24 ns time constant holds each phase's charge for the whole phase. VDIV
   and the deciding tap move together, so the thresholds stay within 1.55 mV, but the
   limit of 10 mV on either node is missed. Balancing the two pairs' channel charge at
   the fast corner, rather than at tt, is the next thing to try.

Offset on the front end
   With the real clocks the offset sigma at tt is about twice the scratch figure
   (5.1 mV over five samples at 0.90 V). The PMOS path at low common mode decides
   after about 0.4 ns with about 1 ps of timing signal per mV, so mismatch in the
   inverters and latch after it dominates. These sizings were tried in scratch runs
   at tt and 0.75 V over twelve seeds with ideal clocks, and none met 4 mV on the
   front end without raising the kickback:

   ======================================  ===========  ==========================
   Change                                  Sigma (mV)   Note
   ======================================  ===========  ==========================
   minimum-size dynamic inverters          one at -25
   larger dynamic inverters (kept)         3.85         2.83 at 0.90 V
   every small device twice as large       3.25         slower
   PMOS pair L = 1.5 µm                    4.98
   NMOS pair W/L = 16                      4.19
   pairs of 20 and 15 µm²                  3.46         kickback 20.7 mV
   stronger discharge devices              4.84         ss_cold slower
   weaker PMOS-path latch inputs           4.13
   200 ps clock edges                      4.71
   ======================================  ===========  ==========================

Kickback charge budget
   The kick on a node is the charge that the comparators move at a clock edge over the
   node's capacitance, and the tap and VDIV networks hold that charge for longer than a
   period, so we sized from the charge. ``kick_charge`` runs one comparator on ideal
   input sources with the real clock generators and measures the charge that each input
   takes over the evaluation phase, with both pairs and with each pair's tail held off in
   turn. Positive charge leaves the gates and lifts the node. The figures below are for the
   final sizes (both pairs 18 µm²), with VDIV 10 mV above the tap.

   ============  ===  ==============  ==============  ==============
   Corner        Tap  Both (fC)       NMOS pair (fC)  PMOS pair (fC)
   ============  ===  ==============  ==============  ==============
   tt            1    +15.4 / +17.0   -31.0 / -30.5   +46.7 / +47.7
   tt            7    -16.9 / -15.3   -47.1 / -46.5   +30.4 / +31.4
   ss_cold       1    -13.5 / -12.0   -24.4 / -23.7   +11.1 / +11.9
   ss_cold       7    -38.7 / -37.9   -41.1 / -40.5   +2.6 / +2.8
   ff_cold       1    +35.8 / +37.5   -31.3 / -30.8   +67.4 / +68.5
   ff_cold       7    +2.5 / +4.2     -47.5 / -46.9   +50.3 / +51.4
   fs at 1.98 V  1    +51.2 / +54.1   -24.4 / -22.5   +75.8 / +76.9
   fs at 1.98 V  7    +16.3 / +17.9   -42.2 / -41.6   +58.7 / +59.7
   ============  ===  ==============  ==============  ==============

   Each cell gives the charge at VDIV, then at the tap. The NMOS charge follows
   VDIV less the NMOS threshold, and the LVT PMOS charge follows VDD - VDIV less the PMOS
   threshold, which is the swing
   of the PMOS pair's common source (about 1.3 V in reset to VDD in evaluation). The PMOS
   charge therefore moves by a factor of 30 over the corners and taps and the NMOS charge
   by a factor of 2, and no choice of sizes cancels them everywhere. We balanced the two
   ends of the locked corners instead, ff_cold at tap 1 (+37.5 fC) against ss_cold at
   tap 7 (-38.7 fC), and let the capacitance carry the rest. A tap has 7 pF of MIM plus
   about 0.2 pF of gates and wire, and VDIV has 49 pF plus seven comparators' gates, a
   seventh of which is again 7.2 pF. The worst charge then gives 38.7 fC / 7.2 pF = 5.4 mV,
   and the kickback bench gives 5.70 mV on the worst tap and 6.12 mV on VDIV (ff_cold,
   tap 1). At fs and 1.98 V the charge reaches 54 fC, 7.5 mV. Commands:
   ``make review`` and ``signoff sim signoff/kradroop.toml kick_charge --corner C --at
   tap=T`` (fs through a scratch configuration that adds that corner).

More MIM alone
   With 3.7 times the first cut's MIM (VDIV 29 pF, taps 4 pF) and the first pairs, the
   kickback bench still read 7.8 mV on tap 1 and 8.2 mV on VDIV at ff_cold, as the charge
   budget said (30 fC on 4.15 pF). The input pairs had to be rebalanced as well.

Dummy PMOS on CLKB
   A clocked PMOS on each input (gate on the input, source and drain on CLKB) was meant to
   give back part of the PMOS pair's channel charge with the same dependence on VDD. With
   3 and 6 µm by 1 µm it left ff_cold at 7.4 and 9.0 mV and made the reset step larger,
   because its charge moves at the edge while the pair's moves through the evaluation.
   It was dropped.

Current-limited PMOS tail
   A narrow PMOS tail (1 to 4 µm instead of 8) stops the common source short of VDD and
   cut ff_cold to 4.0 to 6.7 mV, but it slowed the PMOS path at ss_cold, where the
   tail is already weak, and the 1 mV delay at 0.75 V went from 1.13 ns to 1.35 to
   1.72 ns. The tail stays at 8 µm.

Offset budget
   Each matched pair's share of the offset is its threshold mismatch times its
   sensitivity. The sensitivity is the shift of the offset bench's trip point when 10 mV
   is put in series with one device's gate in a scratch copy of the netlist (mismatch
   off, tt). The mismatch is the sigma of the gate-voltage difference of two diode-connected
   devices of that size at W/L µA, over 200 fixed-seed samples of the kit's models. The
   table holds the sizes before M6, M8, M19 and M21 became low-threshold devices
   (Low-threshold second stages), and was not run again for them. Offset budget at tt and
   ff_cold, below, holds the budget of the third redraw.

   ======================  =========  ============  ===========  ============  ===========
   Pair (W/L µm)           Mismatch   Sensitivity   Share        Sensitivity   Share
                           (mV)       at 0.75 V     at 0.75 V    at 0.90 V     at 0.90 V
   ======================  =========  ============  ===========  ============  ===========
   M1, M2 (18/1)           1.21       0.01          0.01         1.00          1.21
   M14, M15 LVT (18/1)     3.21       1.00          3.21         0.01          0.03
   M17, M18 (1/1)          6.07       0.05          0.31         0.00          0.00
   M19, M21 (1.4/0.7)      6.26       0.15          0.93         0.00          0.00
   M23, M25 (1/0.15)       17.7       0.06          1.10         0.00          0.00
   M31, M32 (1/0.15)       28.5       0.04          1.05         0.01          0.31
   M34, M36 (1/0.15)       28.5       0.04          1.05         0.00          0.00
   M6, M8 (2/0.35)         9.35       0.00          0.00         0.11          1.01
   M4, M5 (1/0.15)         17.0       0.00          0.00         0.00          0.00
   Sum of squares                                   3.84                       1.62
   ======================  =========  ============  ===========  ============  ===========

   The 30-sample run on the committed schematic gives 2.85 mV at 0.75 V and 1.86 mV at
   0.90 V (``signoff sim signoff/kradroop.toml offset --corner tt --at vcm=V --samples
   30``), below the budget at 0.75 V: the gate-voltage spread of a short device at a
   fixed current overstates its threshold spread. The budget is still the guide to where
   area pays. Sensitivities: ``offset`` with the shift, one run per device and common
   mode; the NMOS path decides alone at 0.90 V and the PMOS path alone at 0.75 V.

   At 0.75 V the PMOS path decides alone: a 10 mV shift on the NMOS pair moves the trip
   point by less than 0.1 mV, even with an NMOS pair of W/L 12. So the offset there is the
   LVT pair's, which the kit gives about 3.2 mV of mismatch at 12 and at 18 µm² alike,
   plus what the PMOS path's later stages add.

CLKBIAS devices set the offset
   In the first budget the CLKBIAS discharge devices (W/L 2/0.5) had a sensitivity of
   0.40 and 6.3 mV of mismatch, 2.5 mV at the input, next to the PMOS pair's 3.2 mV. They
   are the PMOS preamplifier's load in evaluation, so their share goes with their
   transconductance. They are now 1/1, a quarter of the current in the same gate area (so
   CLKBIAS sees the same load), and an NMOS on CLKB (M57, M58) empties the drains in
   reset, which the weaker devices no longer could. Their share fell to 0.6 mV, and the
   30-sample sigma at 0.75 V went from 5.57 to 3.32 mV in a scratch copy. The PMOS drains
   now rise higher in evaluation, which added about 1 mV of kick at ff_cold.

Offset estimate depends on the draw
   The same comparator read 3.32 mV at 0.75 V over 30 samples in a scratch copy and
   4.91 mV on the committed netlists, which had more MIM. Every MIM takes its own
   mismatch draw, so every device after it gets another sample, and 30 samples give the
   sigma within about 13%. Only runs on the committed netlists are quoted as figures.

A larger dynamic inverter kept a memory
   M19 and M21 of 2/1 µm (against their 10 mV share of the offset) made the comparator
   decide two 1 mV inputs wrongly after 150 mV of the other sign at ss_cold and 0.75 V.
   The footer under each of them left the node between the two (fpf, fnf) at the last
   decision's level through the reset. Since M57 and M58 now empty rpp and rpn at the
   start of the reset, M19 cannot fight the reset of fpp and the footers were removed.
   M19 and M21 became 1.4/0.7 µm, and later two low-threshold fingers of 1.5/0.35 µm
   (Low-threshold second stages).

Late crossing decided on the reset value (finding K4)
   ``comparator_delay`` now holds 150 mV through most of the reset and crosses to 1 mV of
   the other sign 0.55 ns before the clock edge. With the first NMOS-drain resets
   (0.5/0.3 µm) this was decided wrongly at ss_cold at 0.825 and 0.90 V: the NMOS pair
   conducts in reset into its floating tail, and the drain on the side of the held input
   sat 0.47 V low at the edge. M4 and M5 are now 1/0.15 µm and refill the drains within
   the reset; the late crossings are decided right at every corner and common mode.
   Precharging the NMOS tail to VDD in reset fixed it too, but slowed ss_cold at 0.825 V
   to 1.35 ns.

Wrong decisions voided the delay bench
   A wrong decision leaves the measure of the expected output fall empty, and signoff
   voids a run in which a used measure failed, so the row read "not measured" instead of
   a miss. The bench lists ``fall_at`` as a measure that may fail; the bench counts the
   wrong decision and reports 1000 ns.

Preamplifier drains above the supply (finding K5)
   At ff_cold (1.98 V, -20 C) the drains that reset high overshoot the supply at
   every evaluating edge: fnn reaches 2.47 V and fnp 2.41 V (NMOS preamplifier), fpp and
   fpn 2.33 V (PMOS path's dynamic inverter) and lp and ln 2.12 V, while rpp and rpn
   undershoot to -0.36 V (worst of 0.75 and 0.90 V in ``comparator_delay``, read from
   10 ns on, schematic). The overshoot comes with the rising CLK and lasts about 100 ps.
   It puts up to 2.45 V across M1 and M2 and across the gate oxide of M6 and M8, above
   the 1.95 V to which the kit's 1.8 V devices are modelled, so the finding is open and
   stands in the pending list. Halving M4 and M5 did not change it, so the coupling is
   not through the resets' gates alone; a half-size PMOS dummy on CLKB at each drain took
   0.12 V off and slowed ss_cold by 35 ps, and was not kept.
   The kit's models are quasi-static (trnqsmod = 0) with the 40/60 charge partition
   (xpart = 0), so when the tail falls at the evaluating edge the model takes part of the
   L = 1 µm pair's new channel charge from the drains at once. A scratch copy of
   ``comparator_block`` at ff_cold and 0.90 V with the kit's nfet_01v8 model copied and
   trnqsmod = 1 on M1 and M2 alone brought fnn and fnp from 2.38 to 2.23 V, and left the
   decision times within 4 ps. About 0.15 V of the overshoot on the NMOS drains is this
   model effect. The rest, and fpp and lp, which are driven by other devices, were not
   run with the non-quasi-static model. The figures above are the schematic's before
   the low-threshold second stages. The project row ``overshoot`` now reads every node
   of the extracted comparator at every corner (Drains beyond the rails).

Extracted comparator is slow at ss_cold
   The drawn comparator (``layout/kd_comparator.tcl``) puts 5 to 9 fF of wiring on
   almost every internal node (fnp 8.1, ntail 7.4, rnp 4.9, knp 5.4, ln 6.5 and rpp 9.3
   fF), about as much as the small devices themselves, and the 1 mV decision at ss_cold
   went from 1.00 to 1.59 ns at 0.825 V (``comparator_delay``) and from 1.15 to about
   1.75 ns at 0.75 V. Removing the wiring of chosen nodes from the extraction at ss_cold
   and 0.825 V (``comparator_block``, 1.58 ns with all of it) gave 1.39 ns without fnp,
   fnn and ntail, 1.39 ns without the latch, 1.41 ns without rnp and rnn, and 1.01 ns
   without any. The 1.14 fF between ln and lp alone costs 0.08 ns. Resizing in a copy of
   the extracted netlist at ss_cold (delay at 0.825 V, then 0.75 V):

   ==================================================================  =========  =========
   Change in the extracted netlist                                     0.825 V    0.75 V
   ==================================================================  =========  =========
   as drawn                                                            1.59 ns    1.75 ns
   NMOS tail 4 µm instead of 2                                         1.44 ns
   M6 and M8 3 µm instead of 2                                         1.52 ns
   latch inputs from the NMOS path 2 µm instead of 1                   1.53 ns
   tail 6 µm, M6 and M8 3 µm, those latch inputs 2 µm                  1.27 ns    1.65 ns
   as above, and M19 and M21 back to 1/0.5 µm                                     1.65 ns
   as above, and the latch inputs from the PMOS path 2 µm                         1.65 ns
   as above, and the PMOS-path static inverters' PMOS 2 µm                        1.62 ns
   tail 6 µm, M6 and M8 3 µm, latch inputs 2 µm, PMOS tail 16 µm                  1.70 ns
   as the fifth row, and M57 and M58 0.42 µm                                      1.64 ns
   as the fifth row, without any wiring capacitance on rpp and rpn                1.56 ns
   ==================================================================  =========  =========

   The NMOS path recovers with more drive, but at 0.75 V, where the PMOS path decides,
   every 1 mV decision takes 1.62 to 1.65 ns and even 150 mV decisions take 0.8 to
   1.1 ns. No single node of the PMOS path holds the loss: even with no wiring on rpp
   and rpn the decision takes 1.56 ns. The delay row is not met on the
   extracted layout and stands in the pending list. A tighter floorplan of the PMOS
   preamplifier's drains and of the latch, with the drive above, is the next step.

Where the extracted comparator loses its time
   The node waveforms of ``comparator_block`` at ss_cold and 0.75 V, schematic against
   extraction, put the loss in every stage of the PMOS path rather than in one. Times
   from the CLK mid-crossing to each node's mid-crossing, for the +1 mV decision after
   -150 mV:

   ===============  =========  =========
   Node             Schematic  Extracted
   ===============  =========  =========
   rpp, rpn         0.59 ns    0.83 ns
   fpp, fpn         0.74 ns    1.16 ns
   spp, spn         0.81 ns    1.34 ns
   ln               0.89 ns    1.50 ns
   OUTN             1.06 ns    1.81 ns
   ===============  =========  =========

   The 150 mV decisions went from 0.69 to about 1.06 ns, and the regeneration constant
   read from the two (the difference over ln 150) from 74 to 150 ps. Doubling the clock
   drivers in a scratch copy of ``kd_clkgen`` brought the CLK edge from 279 to 162 ps
   (10 to 90%) and the decision from 1.81 to 1.80 ns, so the slower clocks are not the
   cause. Scaling every wiring capacitance of the extraction by 0.7 gave 1.60 ns and by
   0.5 gave 1.45 ns. Removing the wiring of rpp, rpn and ptail gave 1.47 and 1.59 ns for
   the two signs, of fpp, fpn, spp and spn 1.46 and 1.61 ns, and of the latch and its
   buffers 1.56 and 1.58 ns. Removing the clocks' wiring left 1.65 ns and one wrong
   decision, since their coupling into the two halves is part of the balance that the
   layout holds to well under a millivolt. Removing only the coupling between the two
   halves of each differential pair of nodes and between each inverter's input and
   output (14 capacitors, up to 2 fF each) gave 1.58 and 1.71 ns. Doubling the width of
   every device but the two pairs, their tails and M17 and M18, in both the schematic
   and a copy of the extraction, gave 1.68 ns at 0.75 V and 1.24 ns at 0.90 V, so the
   small devices' drive is not what limits the PMOS path. The delay row needs the wiring under about
   40% of this drawing, 2 to 3 fF on the small nodes, which takes a new floorplan with
   the PMOS path's small devices against the PMOS pair's drains and the latch between
   the paths' outputs. With the eleven resizings above, the row stands in the pending
   list at 1.82 ns.

Which nodes the floorplan must shrink
   Scratch copies of the extracted netlist with the wiring capacitance of chosen nodes
   scaled, each run as ``signoff sim`` of ``comparator_block`` at ss_cold and 0.75 V
   (the delay row's worst point), tell the new floorplan where its wiring must go:

   ===========================================================  ===========================
   Wiring capacitance in the extracted netlist                  Delay
   ===========================================================  ===========================
   as drawn                                                     one late decision (1.82 ns)
   small nodes 0.5, pair drains and tails as drawn              1.550 ns
   small nodes 0.4, pair drains and tails as drawn              1.505 ns
   small nodes 0.3, pair drains and tails as drawn              1.458 ns
   small nodes 0.3, pair drains and tails 0.7                   1.375 ns
   PMOS path, latch and buffers 0.3, NMOS path as drawn         1.457 ns
   ===========================================================  ===========================

   The small nodes are the two preamplifiers' later stages (rnp, knp, fpp,
   spp and their mirrors), the latch (ln, lp, xn, xp, en1 to ep2) and the buffers (bn,
   bp, OUTP, OUTN). With the first 0.3 row the block decides in 1.31 ns at 0.825 V, the
   kd_comparator row's point. The last row shows that at 0.75 V the NMOS path's nodes
   (rnp, knp and their mirrors) cost nothing, so they may stay where they are. An
   extraction of the two pairs alone (the script up to its side cells, through Magic's own
   ``extract``) puts 6.6 to 6.9 fF on each pair drain, most of its 8 to 9 fF. That wiring
   is in the pairs' own drain bars and finger strips, which couple to the tails (1.8 fF),
   the well (1.5 fF) and their own gate straps (1.3 fF). A new floorplan therefore has to
   bring the PMOS path's stages, the latch and the buffers to about a third of their
   present wiring, 1.5 to 2.5 fF a node. That means each stage beside the next, series
   stacks drawn as one multi-finger device on a shared diffusion, and no crossing
   track longer than the latch. The pairs' drains can stay as they are. The second
   floorplan (Layout, Second comparator floorplan) was drawn from this.

Extracted comparator raises the power
   The droop record at tt draws 2.68 mW with the comparator's schematic and 3.59 mW with
   its extraction in all seven places, against the specification's 3.5 mW
   (``signoff sim signoff/kradroop.toml droop --corner tt``, with and without
   ``--schematic``). About 0.9 mW at 250 MHz is 1.1 pF switched over the full supply, or
   160 fF a comparator, which is what the CLK and CLKB buses that run across the cell and
   the wiring of the reset gates add. The power row stands in the pending list with the
   delay row; shorter clock buses come with the same floorplan.

Power by block
   A scratch copy of the front end with a supply for each group of blocks, at tt with
   the rail held at 1.66 V and then 1.59 V (18 to 82 ns), splits the power as follows:

   ==================  ==========  =========
   Block               Schematic   Extracted
   ==================  ==========  =========
   comparators (7)     1.64 mW     2.26 mW
   clock generator     0.66 mW     0.95 mW
   CLKBIAS generator   0.15 mW     0.15 mW
   divider (VCORE)     0.19 mW     0.19 mW
   latches (7)         0.00 mW     0.00 mW
   ==================  ==========  =========

   The 0.9 mW that extraction adds is 0.6 mW of the comparators' own wiring and 0.3 mW
   of the clock generator driving the clock wiring inside the cells. Clock drivers of
   0.6 times the width took 0.05 mW off the clock generator, added 0.02 mW to the
   comparators through slower edges (CLK 416 ps, 10 to 90%), and slowed the 1 mV
   decision at ss_cold and 0.75 V from 1.81 to 1.83 ns, so they were not kept. The power
   row waits for the same floorplan as the delay row.

Charge budget a cycle
   We metered the fourth comparator of ``comparator_block`` group by group to see where
   its charge goes. In a scratch copy of the extraction the VDD-side terminals of each
   device group, and the VSS-side sources of the groups that fight them, sit on supplies
   of their own with 0 V sources. The deck integrates each source over conversions 3 to
   5 (+150, -1 and -150 mV), from the evaluating edge to the output's fall, from there
   to the CLK fall, and over the reset. The groups sum to the comparator's total.
   Charges are in fC a cycle from VDD, at tt and 0.825 V (777 fC, 349 µW), with the
   ss_cold total at 0.825 V beside them:

   =================================  ===========  ===========  =====  =====  ========
   Group                              Evaluation   Evaluation   Reset  Total  ss_cold
                                      to decision  after it                   total
   =================================  ===========  ===========  =====  =====  ========
   M16, PMOS tail                     147.6        78.4         0.4    226.4  80.9
   M4, M5, refill of fnp and fnn      -0.1         3.1          163.1  166.1  137.9
   M6, M8                             37.9         22.8         58.3   119.0  92.6
   M10, M12                           -1.7         -0.8         20.4   17.9   13.3
   M20, M22, refill of fpp and fpn    0.2          2.0          77.1   79.3   39.3
   M23, M25                           15.2         9.2          -2.2   22.2   16.1
   M27, M28, precharge of lp and ln   -0.2         1.3          54.7   55.8   42.3
   M47, M48, precharge of xp and xn   0.1          1.0          57.1   58.2   40.7
   M29, M30                           7.3          3.0          -1.6   8.7    6.3
   M49, M53                           10.0         2.5          -0.7   11.8   10.2
   M51, M55                           -1.3         1.3          9.4    9.5    8.5
   n-well of the PMOS pair            -25.7        -21.0        48.2   1.5    1.6
   wiring capacitance to VDD          2.8          -3.4         0.7    0.1    0.1
   Total                              192.1        99.6         484.9  776.6  489.8
   =================================  ===========  ===========  =====  =====  ========

   At tt about 290 fC of it charges nothing that has to swing:

   - M16 after the decision (78 fC). The PMOS pair keeps lifting rpp and rpn towards
     VDD, and M57 and M58 dump 202 fC from them in the reset. Only 25 fC a cycle is
     standing current into M17 and M18.
   - The part of the fnp and fnn refill that the NMOS pair emptied after the decision
     (about 61 fC, scaled from the drain voltages at the decision and at the CLK fall).
   - M6 and M8 in the reset (58 fC). M7 and M9 pass 119 fC in the reset, the 61 fC that
     M6 and M8 put on rnp and rnn in the evaluation plus the same 58 fC.
   - The latch precharge against M33 to M36 and the M37 to M44 stacks, which pass 76 fC
     to VSS in the reset while xp and xn start near 0 V.
   - M20 and M22 against M19 and M21 while rpp and rpn fall (17 fC).

   The rest, about 490 fC, charges rpp, rpn, fnp, fnn, the latch and the buffers through
   the swing they need up to the decision. At ss_cold the PMOS pair starts later and the
   tail takes a third as much, so the refill and the fights are a larger share.

Narrow latch precharge
   M27, M28, M47 and M48 at the kit's least width (0.42 µm) take 28 fC a cycle off the
   comparator (749 fC, 337 µW at tt), and they are now drawn so. Most of it is on lp and
   ln, where M27 and M28 alone give 21 fC: the charge that the discharge stacks pass in
   the reset falls from 76 to 49 fC. The reset is slower but still ends well inside the
   phase. At ss_cold and 0.75 V lp, ln and the outputs are back above 90% of VDD 0.83 to
   0.85 ns after the CLK fall, against 0.54 to 0.64 ns before. Scratch figures for the
   same extraction with and without the change:

   =========================================  ==========  ==========
   Run                                        As drawn    Narrow
   =========================================  ==========  ==========
   comparator_delay, ss_cold, 0.75 V          1.485 ns    1.478 ns
   comparator_delay, ss_cold, 0.825 V         1.267 ns    1.279 ns
   comparator_delay, ss_cold, 0.90 V          1.303 ns    1.342 ns
   comparator_block, ss_cold, 0.75 V          1.462 ns    1.471 ns
   kickback at ff_cold, tap 1 (tap, VDIV)     6.41, 6.84  6.41, 6.83
   wrong decisions in the runs above          0           0
   =========================================  ==========  ==========

   The late crossing at 0.75 V stays the slowest case, so the delay row improves by 7
   ps, but the NMOS path at 0.90 V loses 39 ps of its margin (M27 and M28 alone give
   1.343 ns there).

Standard-threshold PMOS tail
   M16 as a standard pfet_01v8 of 7.5/0.15 µm in two fingers saves only 11 fC a cycle.
   It makes ``comparator_block`` faster (1.448 ns) but the late crossing in
   ``comparator_delay`` slower (1.505 ns at ss_cold and 0.75 V). With 10 µm and the
   narrow precharge it gives 1.488 ns and 3 fC less than the narrow precharge alone, so
   M16 stays low-threshold.

Tails that stop after the decision
   A NAND2 of OUTP and OUTN marks the decision, and we tried three ways to turn the
   tails off with it. All of them save charge at tt, and all of them cost more delay at
   ss_cold and 0.75 V than the 20 ps we allowed. Each tail is a switch in series with a
   pair that runs at a small overdrive, so every extra ohm, and every picosecond by
   which the tail turns on late, comes straight off the integration time:

   ====================================================  ==========  =====  ==========
   Change (scratch extraction)                           fC a cycle  µW     Delay
   ====================================================  ==========  =====  ==========
   as drawn                                              777         349    1.462 ns
   series PMOS 2 x 4 µm and NMOS 2 x 2 µm                                   1.654 ns
   series PMOS 2 x 12 µm and NMOS 2 x 4 µm               755         340    1.537 ns
   series PMOS 2 x 25 µm and NMOS 2 x 8 µm                                  1.503 ns
   series NMOS 2 x 4 µm only, M16 standard               719         324    1.522 ns
   series NMOS 2 x 10 µm only, M16 standard              783         352    1.467 ns
   NAND2 alone on OUTP and OUTN, M16 standard                               1.452 ns
   tail gates from a local NAND and NOR, M16 standard    685         308    1.549 ns
   tail gates through pass devices, M16 standard         650         293    1.577 ns
   ====================================================  ==========  =====  ==========

   The delay is that of ``comparator_block`` at ss_cold and 0.75 V, the charge that of
   the metered deck at tt and 0.825 V. Series devices wide enough for 20 ps cost more
   gate charge than they save, since the stop logic switches their gates once a cycle
   (61 fC for the 2 x 10 µm footer). Gating the tail devices themselves saves up to 126
   fC, but their gates then follow the clock about 100 ps late at ss_cold. None of the
   variants decided wrongly. With the 2 x 4 µm footer, the -1 mV decision beside six
   comparators that had already stopped saw VDIV - TAP4 stay within 0.05 mV of its value
   before the edge until it decided, so the slower decisions come from the tails and not
   from the kick.

Stronger or faster reset of rnp and rnn
   M6 and M8 hold rnp and rnn up until fnp and fnn refill, so the fight is set by the
   refill and not by M7 and M9. With the narrow precharge, M7 and M9 at 1 µm raise the
   charge to 797 fC (M6 and M8 pass 105 fC in the reset instead of 57), and M4 and M5 at
   2 µm lower it to 726 fC but slow the late crossing to 1.505 ns.

Drains beyond the rails
   A precharged node that floats when the clock releases it takes whatever charge the
   devices around it move at the edge. The project row ``overshoot`` reads the worst
   excursion of any node of comparator 4 beyond VDD or below VSS in ``comparator_delay``
   (from 10 ns on, every corner and common mode, at most 0.25 V), and the bench names
   the node. On the third redraw it read 0.333 V at ff_cold and 0.90 V, with fnn and fnp
   0.33 and 0.30 V above VDD, en2 0.28 V below VSS, and rnp, en1, ep1 and rpp about 0.22
   to 0.24 V below. At 0.75 V ep2 and rpp were worst. There are three mechanisms, and
   two of them are mended:

   - fnp and fnn. In the reset the NMOS pair leaves its floating tail at about 0.28 V
     (ff_cold, 0.90 V). When M3 pulls ntail to 0.05 V, the pair's gate voltage steps up
     by 0.23 V, and the kit's quasi-static model hands 40% of the new channel charge to
     the drains, which M4 and M5 have just let go of. A waveform read showed 40 mV of
     the step from CLK through M4 and the rest while ntail falls. This one is not mended
     (below).
   - en1, en2, ep1 and ep2. Each extra discharge path is two devices in series, and the
     node between them floated below VSS when the gate beside it fell while the other
     device was off. The device whose gate falls in evaluation (knn, fpp, knp, fpn) now
     sits on the latch node, so the middle node starts at the latch node's level and
     never goes below VSS. The logic is the same. In the 4-finger stack the outer strips
     are now ln (lp) and the middle strip VSS.
   - rpp and rpn. When CLKB falls, M57 and M58 let go and M16 lifts ptail, and the PMOS
     pair's new channel charge is taken from its drains. M63 and M64, NMOS dummies of
     0.42/0.3 µm with source and drain on rpn and rpp, take their gates from a local
     inverter of CLKB (M59 to M62, one for each half), so they fill their channels at
     about the same time and give that charge back.

   Scratch copies of the extraction, each run as ``comparator_delay`` at ff_cold (worst
   node), with the delay at ss_cold and 0.75 V and the fourth comparator's power from a
   copy of ``comparator_block`` with its own supply (tt, 0.825 V):

   ===============================================  ===================  ========  =======
   Change (cumulative where marked +)               Overshoot (V)        Delay     Power
   ===============================================  ===================  ========  =======
   third redraw as drawn                            0.333 fnn, 0.90 V    1.484 ns  349 µW
   8 fF more on fnp and fnn                         0.28 en2             not run   not run
   M4 and M5 from a local inverter of CLKB          0.28 en2             not run   364 µW
   + stack order                                    0.247 rpp, 0.75 V    1.434 ns  365 µW
   + M57 and M58 from a second inverter             0.232 fpn            1.432 ns  403 µW
   + keepers on rpp, rpn from an inverter of CLK    0.240 rnp, 0.825 V   1.442 ns  365 µW
   + M57 and M58 at 0.5 µm (no keepers)             0.242 rpp            1.421 ns  419 µW
   + M63 and M64 of 0.5/0.5 µm (no keepers)         0.198 rpp            1.455 ns  374 µW
   M16 standard 2 x 3.75/0.15 µm, on the redraw     0.293 rpp            not run   344 µW
   ===============================================  ===================  ========  =======

   Releasing M4 and M5 one gate delay late took fnn from 0.33 to 0.18 V, and the row was
   met at every corner with it (0.226 V at worst), at about 15 µW a comparator. It was
   drawn, and then taken out again, because the crossings showed that it costs the NMOS
   preamplifier its gain where the late clock is slowest. At ff_hot_low and sf_low_hot
   (1.62 V, 100 C) and 0.90 V, the inverter's output followed CLKB's slow edge and M4
   and M5 held both drains at VDD for about 180 ps while the pair already drew its full
   current. The drains then fell together, only 2 mV apart when rnp and rnn tripped, and
   the PMOS path decided three +1 mV inputs wrong in each run. With M4 and M5 on CLK
   again both crossings decide every input right. Two more attempts on fnp and fnn were
   run in scratch copies: 8 fF more on each drain brought fnn to 0.24 V at ff_cold and
   0.90 V, 10 mV inside the limit, at a cost in the NMOS path's delay that was not run,
   and M4 split into 1.08 µm on CLK and 0.42 µm on the late clock gave 0.261 V with
   right decisions at ff_hot_low. Neither was drawn, and the row stands in the pending
   list at fnn's figure. A second inverter for M57 and M58 costs more than the dummies,
   since the PMOS pair then runs into M57 and M58 and M19 fights the fpp reset for
   longer. Keepers from an inverter of CLK worked and cost nothing, but CLK is only at
   hand on the axis, and the dummies fit the free corner of row B beside the inverter's
   output. A standard M16 lifts ptail faster and pulls rpp 0.29 V below VSS, so M16
   stays low-threshold. The stack order, with the late release, also made the late
   crossing 50 ps faster, which we did not trace.

   On the third drawing (Third drawing), with M4 and M5 on CLK and the dummies at
   0.42/0.3 µm, fnn is the worst node everywhere: 0.285, 0.315 and 0.338 V above VDD at
   ff_cold and 0.75, 0.825 and 0.90 V, 0.256 to 0.299 V at tt, 0.229 to 0.259 V at
   ss_hot and 0.206 to 0.248 V at ss_cold. Every other node stays within 0.203 V of its
   rail, fpn and fpp above VDD (rpp's rise through M19's drain overlap, and CLK through
   M20 and M22), rnp below VSS (M7 at the edge, then the latch through M35 and M37) and
   the latch nodes (CLK through M27, M28, M47 and M48, which are now narrow). These are
   ``signoff sim signoff/kradroop.toml comparator_delay`` at every corner, before CI.

   At ff_cold the supply itself is 1.98 V, so every device whose terminals swing rail to
   rail sees 1.98 V for most of each phase, 0.03 V above the 1.95 V to which the kit's
   1.8 V devices are modelled. The excursions add to that at the edges. The largest
   gate-drain voltage is 2.31 V on M8, with its gate on fnn at 2.32 V and its drain on
   rnn near VSS just after the evaluating edge (ff_cold, 0.90 V), more than 50 mV above
   the supply for about 130 ps a cycle (190 ps at 0.75 V). The largest drain-source
   voltage is 2.19 V on the NMOS pair, M1 and M2, with a drain above VDD and ntail at
   0.07 V, more than 50 mV above the supply for 85 to 140 ps a cycle. Both come from a
   scratch copy of ``comparator_delay`` that writes every node of comparator 4 (ff_cold,
   0.75 and 0.90 V), read device by device from the extracted netlist of the third
   drawing. With M4 and M5 released late, the worst was 2.26 V gate-drain on M19 and
   2.19 V drain-source on M21, both from the PMOS path.

Offset spread at ff_cold
   The locked offset row is sampled at tt, where the 30 seeds give 3.62 mV at 0.75 V. At
   ff_cold and 0.75 V the same seeds give 4.80 mV (``signoff sim signoff/kradroop.toml
   offset --corner ff_cold --at vcm=0.75 --samples 30``), and a few seeds sit far out:
   seed 6 at +13.3 mV, seed 17 at +9.9 mV, seed 13 at -7.5 mV. We wrote out the nodes of
   comparator 4 in scratch copies of ``offset`` (the generated deck with a wrdata after
   each ramp, run with the seed changed). In every seed the PMOS path decides at 0.75 V.
   The NMOS path's second stage trips 210 ps after the latch has fallen to its midpoint
   at ff_cold (80 ps at tt), and by then it reaches the latch only through the 0.5 µm
   stacks M37 to M44.

   The PMOS path hands its decision to the latch as a few picoseconds of skew. rpp and
   rpn rise together until M19 and M21 trip, fpp and fpn then both fall, and spp and spn
   both rise. Once both are high, M34 and M36 pull xn and xp down together and the latch
   is left at its midpoint (ln and lp near 0.9 V at ff_cold) with only what the skew
   wrote into it. The PMOS preamplifier gives the same voltage gain at both corners by
   the time M19 trips (4.5 mV per mV), but at ff_cold every node of the PMOS path moves
   twice as fast, so the skew per millivolt is halved. The thresholds of the latch and
   of the stages between M19 and the latch act in full at either corner, so their share
   of the offset grows at ff_cold. The mismatch-off base comparator of the sensitivity
   deck gives (gain read from the final ramp, skew over -8 to +8 mV):

   ==========================================  ========  ========  ========  ========
   Figure                                      tt        ff_cold   tt        ff_cold
                                               0.75 V    0.75 V    0.90 V    0.90 V
   ==========================================  ========  ========  ========  ========
   fnn - fnp when rnp or rnn trips (mV/mV)     11.3      13.3      10.0      10.8
   rpn - rpp when fpp or fpn falls (mV/mV)     4.5       4.5       4.6       4.6
   skew of fpp and fpn (ps/mV)                 0.98      0.51      1.62      0.73
   skew of spp and spn (ps/mV)                 1.04      0.47      1.62      0.81
   skew of rnp and rnn (ps/mV)                 5.3       5.1       2.2       1.9
   first of fpp, fpn at mid-supply (ps)        458       286       580       336
   first of rnp, rnn at mid-supply (ps)        727       613       430       336
   first of ln, lp at mid-supply (ps)          650       404       535       401
   ==========================================  ========  ========  ========  ========

   The PMOS preamplifier's own offset is the input at which rpn - rpp is zero when M19
   or M21 trips, read from the fine ramp around each seed's trip point, and the rest of
   the trip point is what the stages after the PMOS pair add:

   ==========  =============  ==============  ==============  ==============
   Seed        Trip (mV)      PMOS pair and   Later PMOS      NMOS path
                              loads (mV)      stages (mV)     alone (mV)
   ==========  =============  ==============  ==============  ==============
   6           +13.29         +3.9            +9.4            -0.9
   17          +9.86          +3.9            +6.0            +2.1
   20          +9.6 to +10.6  +1.4            about +8.7      -1.3
   19          -7.1 to -5.7   -0.6            about -5.8      +1.5
   13          -7.47          -2.0            -5.5            +0.3
   8           +6.09          +3.4            +2.7            -0.6
   10          +2.25          +2.0            +0.3            -2.0
   1           +3.21          +4.4            -1.3            -0.8
   ==========  =============  ==============  ==============  ==============

   The outliers are not a second mechanism. Reading every device's drawn threshold shift
   in a seed (``print @m...[delvto]`` after an operating point) and weighting each
   pair's difference by its sensitivity predicts the trip point within 1.5 mV: seed 6 is
   predicted at +14.5 mV (measured +13.3), seed 17 at +11.3 (+9.9) and seed 13 at -7.3
   (-7.5). In seed 6 the PMOS pair gives +5.6 mV, M31 and M32 +4.0 mV, M23 and M25 +1.9
   mV and M34 and M36 +1.7 mV. Those are tails of a sum in which the stages after the
   PMOS pair carry 4.2 mV at ff_cold, against 2.8 mV at tt.

Offset budget at tt and ff_cold
   The sensitivities were run again for the third redraw, at tt and ff_cold. A scratch
   deck drives 21 copies of the extracted comparator from ideal inputs, each copy with
   10 mV in series with the gate of one device, in three groups of seven on their own
   clock generator and CLKBIAS generator, so every clock sees the converter's load. Each
   copy gets its own four-ramp search as in ``offset``, and the trip points are resolved
   to 0.125 mV, so a sensitivity under 0.0125 reads as zero. The mismatch is the column
   of the first budget where the size did not change, and otherwise the kit's threshold
   mismatch for the pair (marked kit). Mismatch and shares are in mV, and the four pairs of
   columns are tt at 0.75 V, ff_cold at 0.75 V, tt at 0.90 V and ff_cold at 0.90 V.

   ===========================  =========  ======  ======  ======  ======  ======  ======  ======  ======
   Pair (W/L µm)                Mismatch   Sens.   Share   Sens.   Share   Sens.   Share   Sens.   Share
   ===========================  =========  ======  ======  ======  ======  ======  ======  ======  ======
   M1, M2 (18/1)                1.21       0.06    0.08    0.01    0.02    1.00    1.21    0.98    1.18
   M14, M15 LVT (18/1)          3.21       0.98    3.13    1.01    3.25    0.00    0.00    0.01    0.04
   M17, M18 (1/1)               6.07       0.06    0.38    0.06    0.38    0.00    0.00    0.00    0.00
   M19, M21 LVT (2 x 1.5/0.35)  7.53 kit   0.18    1.32    0.20    1.51    0.00    0.00    0.00    0.00
   M23, M25 (1/0.15)            17.7       0.08    1.33    0.10    1.77    0.00    0.00    0.00    0.00
   M29, M30 (1/0.15)            21.4 kit   0.00    0.00    0.01    0.27    0.00    0.00    0.00    0.00
   M31, M32 (1/0.15)            28.5       0.05    1.43    0.09    2.49    0.01    0.36    0.01    0.36
   M34, M36 (1/0.15)            28.5       0.05    1.43    0.09    2.49    0.00    0.00    0.00    0.00
   M6, M8 LVT (2 x 1.5/0.35)    15.0 kit   0.00    0.00    0.00    0.00    0.10    1.50    0.09    1.31
   M33, M35 (1/0.15)            28.9 kit   0.00    0.00    0.00    0.00    0.03    0.72    0.03    0.72
   M37, M41 (0.5/0.15)          62.5 kit   0.00    0.00    0.00    0.00    0.01    0.78    0.01    0.78
   Sum of squares                                  4.18            5.35            2.23            2.09
   30 samples                                      3.62            4.80            2.20
   ===========================  =========  ======  ======  ======  ======  ======  ======  ======  ======

   M4, M5, M7, M9, M10 to M13, M24, M26, M38 to M40, M42 to M44, M57 and M58 read zero
   at all four points. The 30-sample figure at ff_cold and 0.90 V was not run. Commands:
   ``signoff sim build/scratch_a/sens.toml sens --corner C --at vcm=V`` for the
   sensitivities, and the 30-sample runs as in Offset spread at ff_cold.

Larger latch devices
   The latch and its PMOS-path inputs carry most of the extra spread, so we enlarged
   them in copies of the extracted netlist (device sizes and junctions only, with the
   wiring as drawn). Copy A has M31, M32, M34 and M36 at 2/0.15 µm. Copy B has, as well,
   M23 and M25 at 2/0.15 µm and M24 and M26 at 1/0.15 µm. The kit gives a 2/0.15 µm NMOS
   about half the threshold mismatch of a 1/0.15 µm one, and the stronger devices also
   pull the latch sources down sooner, so the PMOS path gets through faster:

   ======================================  ==============  ========  ========
   Figure                                  As drawn        Copy A    Copy B
   ======================================  ==============  ========  ========
   offset at ff_cold, seed 6 (mV)          +13.29          +9.31     +6.59
   offset at ff_cold, seed 17 (mV)         +9.86           +7.18     +5.30
   offset at ff_cold, seed 20 (mV)         +9.6 to +10.6   +6.40     +5.17
   offset at ff_cold, seed 13 (mV)         -7.47           -6.72     -3.11
   offset at ff_cold, seed 19 (mV)         -7.1 to -5.7    -5.17     -5.17
   offset sigma at ff_cold, 30 seeds (mV)  4.93                      2.94
   delay at ss_cold, 0.75 V (ns)           1.495           1.413     1.374
   delay at ss_cold, 0.825 V (ns)                                    1.182
   delay at ss_cold, 0.90 V (ns)                                     1.130
   kickback at ff_cold, tap 1 (mV)         6.41, 6.84                6.41, 6.84
   ======================================  ==============  ========  ========

   The offsets are ``offset`` at 0.75 V, run as the generated deck of ``signoff sim
   signoff/kradroop.toml offset --corner ff_cold --at vcm=0.75 --samples 2`` with the
   seed changed and, for the copies, the comparator replaced. The 4.93 mV as drawn is
   the same 30 seeds on a single 4 mV ramp (4.80 mV from the full 30-sample run above).
   The delays are ``comparator_delay`` through a scratch configuration that names the
   copy as the comparator's netlist. The as-drawn delay of 1.495 ns is the same bench on
   an unchanged copy of the extraction, and the kickback pairs are the worst tap and
   VDIV from ``kickback`` at tap 1. Copy B was not run at tt or at 0.90 V.

   Row B has no room for 2 µm devices (Third drawing), so the third drawing has M31,
   M32, M34 and M36 at 1.3 µm and M23 to M26 at 1.5 and 1 µm, the tallest that the rows
   allow. With them the project row offset_ff_cold reads 3.79 mV at 0.75 V (``signoff sim
   signoff/kradroop.toml offset --corner ff_cold --at vcm=0.75 --samples 30``, commit
   0097352), from -7.0 to +7.5 mV, and the locked row at tt read 3.18 mV at 0.75 V on
   commit fc7de83, which still had the late M4 and M5. The CI run of the final
   version gives both rows at both common modes (README, Results). At ss_cold the same
   30 seeds give 1.37 mV at 0.75 V and 1.75 mV at 0.90 V on the final drawing (``signoff
   sim signoff/kradroop.toml offset --corner ss_cold --at vcm=0.75,0.90 --samples 30``,
   commit 0097352). The full copy B would need the stack and its crossings moved along
   row B.

Delay budget by stage
   The delay row's worst point is ss_cold and 0.75 V, where the PMOS path decides. A
   scratch copy of ``comparator_delay`` that writes the nodes of comparator 4 gives the
   time from the CLK mid-crossing to the first mid-crossing of each stage, for a 150 mV
   decision (conversion 5) and for the 1 mV decision after it (conversion 6), on the
   third drawing while M4 and M5 still took the late clock (commit fc7de83). The PMOS
   path's stages do not depend on that, and the NMOS row was not run again:

   ======================================  ========  ========  ==========
   Stage (first node of the pair)          150 mV    1 mV      Difference
   ======================================  ========  ========  ==========
   PMOS preamplifier (rpp, rpn rise)       559 ps    1035 ps   476 ps
   dynamic inverter (fpp, fpn fall)        637 ps    1090 ps   453 ps
   static inverter (spp, spn rise)         717 ps    1202 ps   485 ps
   latch (ln, lp fall)                     800 ps    1223 ps   423 ps
   output buffers (OUTP, OUTN fall)        954 ps    1447 ps   493 ps
   NMOS preamplifier (fnp, fnn fall)       843 ps    945 ps
   ======================================  ========  ========  ==========

   Most of the fixed latency is the PMOS preamplifier itself: even at 150 mV, rpp takes
   559 ps to rise from VSS to half supply, because the LVT pair runs at a small
   overdrive at 1.62 V and -20 C. The later stages add 395 ps at 150 mV, a third of it
   in the output buffers. At 1 mV almost all of the extra 493 ps is spent before the
   first stage trips, and the latch crosses only 21 ps after spp. The late crossing
   (conversion 12) takes 1.449 ns, the same within 2 ps (1.459 ns with M4 and M5 on
   CLK). Cutting the preamplifier's time needs more overdrive or less capacitance on rpp
   and rpn (the pair's own drain bars are 6.8 fF of the 10.2 fF of wiring there), and
   cutting the buffers needs a latch that drives OUTP and OUTN directly, which the
   state-dependent load of kd_outlatch ruled out (State-dependent latch load). Commands:
   ``signoff sim build/scratch_me/wave.toml cd_wave --corner ss_cold --at vcm=0.75``,
   where the scratch configuration adds a copy of ``comparator_delay`` with one
   ``wrdata`` line.

Layout
------

Too much capacitance on CLKBIAS
   The first CLKBIAS generator layout had single-finger switches and wide metal1, 31 fF
   of wiring on CLKBIAS, and the reset level fell to 0.5604 VDD at ss_hot, under the
   0.5611 VDD bound of its analog configuration. Each switch is now two fingers round a
   shared CLKBIAS diffusion and CLKBIAS runs on one narrow metal2 bus (15.6 fF), which
   gives 0.5620 VDD.

Stale GDS after a script error
   Magic exits 0 after a Tcl error and left the previous GDS, which the extraction then
   read. The make rule deletes the GDS first and fails when it does not reappear.

Kit generator traps
   At L = 0.15 µm the two-finger NMOS generator contacts the second finger at the bottom
   with a metal1 pad under the minimum area, so a poly strap joins the fingers at the
   top. With contacts on one side it leaves gaps in the source strips of a multi-finger
   pair, which split ntail until metal bars joined the fingers. ``units microns`` breaks
   the kit's device procedures, a cell name with a dot runs Tcl's own ``load``, and
   ``gencell`` clamps a MIM to 30 µm, so the scripts call the draw procedures directly
   with ``um`` on every coordinate.

Comparator layout shorts and rule errors
   A metal2 drain bar of fnp over the via stack of rnp merged the two nets in LVS; the
   bars now end short of the stacks. Small metal3 pads at via stacks broke the area and
   notch rules until the pads on a line were joined into bars, and the wells drawn with
   each PMOS came too close to NMOS diffusion until they were drawn as continuous bands.

Offset from uneven coupling
   The first extracted comparator decided some 1 mV inputs wrongly: the CLK tracks and
   the knp and knn tracks coupled unequally into the two halves and gave about 1 mV of
   systematic offset. The CLK tracks now flank fpp and fpn alike, and every drain bar
   sees the input and tail wires alike.

Layout fault not caught at first
   The crossed-input patch changes the layout script, but the copy in which signoff
   plants it kept the GDS that was already built, so LVS still passed. The fault's
   build line remakes the GDS.

Second comparator floorplan
   The first drawing (32.4 by 31 µm) put the small devices in side cells beside the
   pairs and ran the four crossing nodes and the clocks on tracks across the whole cell.
   The second keeps the two pairs and their tails as they were and puts three rows of
   small devices between them, mirrored about the axis: row A holds the NMOS path's
   later stages and the output buffers, row B the latch, row C the PMOS path's later
   stages. CLK rises on one metal4 spine on the axis, CLKB comes down two at the edges,
   and CLKBIAS crosses row C once. The cell is 19.4 by 41.4 µm over its wells, and
   signoff reports 804 µm² against 1004 µm² before. Wiring capacitance per node from
   ``signoff extract``, first drawing against second (fF):

   ==========  ======  ======    ==========  ======  ======
   Node        First   Second    Node        First   Second
   ==========  ======  ======    ==========  ======  ======
   CLK         24.5    10.2      fpp, fpn    7.0     4.3
   CLKB        13.8    12.0      spp, spn    4.8     2.6
   CLKBIAS     9.7     4.1       ln, lp      6.5     5.7
   INP, INN    16.7    17.0      xn, xp      2.1     2.3
   rpp, rpn    9.2     10.2      rnp, rnn    4.9     4.3
   fnp, fnn    8.1     8.4       knp, knn    5.4     3.9
   ptail       8.7     8.7       bn, bp      1.7     1.8
   ==========  ======  ======    ==========  ======  ======

   Scratch runs of the second drawing, each ``signoff sim`` of one bench at one corner:
   ``comparator_block`` at ss_cold gives 1.72 ns at 0.75 V (the first drawing decided
   one input after the 1.8 ns window there) and 1.567 ns at 0.825 V (1.576). In the
   converter, ``comparator_delay`` at ss_cold and 0.75 V gives 1.726 ns with no late
   decision, so the recovery row has none there, and at ss_hot 1.515 ns at 0.90 V and
   no wrong decision. ``offset`` at tt gives 4.33 and 2.54 mV (4.50 and 2.68),
   ``kickback`` at ff_cold and tap 1 gives 6.11 and 6.52 mV (6.28 and 6.71), and
   ``droop`` at tt 3.545 mW (3.77). That drawing's CI run gave the same figures.

Where the second drawing still loses its time
   The +1 mV decision after -150 mV at ss_cold and 0.75 V, from the CLK mid-crossing to
   each node's, in a scratch copy of ``comparator_block`` that saves the nodes. The
   schematic and first-drawing columns are the earlier runs of the table in Where the
   extracted comparator loses its time; only the last column was run again:

   ========  =========  =============  ==============
   Node      Schematic  First drawing  Second drawing
   ========  =========  =============  ==============
   rpp, rpn  0.59 ns    0.83 ns        0.89 ns
   fpp, fpn  0.74 ns    1.16 ns        1.18 ns
   spp, spn  0.81 ns    1.34 ns        1.31 ns
   ln        0.89 ns    1.50 ns        1.45 ns
   OUTN      1.06 ns    1.81 ns        1.69 ns
   ========  =========  =============  ==============

   The first stage now holds most of the loss. rpp carries the pair's own drain drawing
   (6.8 fF of its 10.2) and M19's 1 µm² gate, and its route to M17, M57 and M19 got longer.
   Scaling groups of the second extraction by 0.3 (1.737 ns as drawn before the poly
   links below) gave 1.450 ns for the PMOS path's nodes rpp to spn, 1.637 ns for rpp
   and rpn alone, 1.600 ns for fpp to spn alone, 1.628 ns for the latch, 1.699 ns for
   the buffers, and 1.267 ns for all of them. A Magic extraction of a copy with the
   internal nets labelled and single pieces erased prices the pieces: fpn's crossing to
   the other half's M44 is 1.77 fF of its 4.16 fF (fpp's 1.72), and of ln's 5.7 fF the
   climb to the output buffers in row A is 1.42, the two cross-coupling via stacks 1.13
   and the metal3 to the discharge stack 1.22. Copies of the extraction with those
   amounts removed give 1.608 ns. With M19 and M21 at 2/0.5 µm as well (the same gate
   area, so the same mismatch) they give 1.543 ns, and with 1.5 fF less on rpp and rpn
   1.507 ns. M19 and M21 alone at 1.4/0.5 or 2/0.5 µm give 1.654 and 1.657 ns. Another
   floorplan round with that sizing would bring the row to about 1.5 ns at ss_cold and
   0.75 V, with no margin. That round was not drawn: the low-threshold second stages
   below meet both delay rows instead.

Low-threshold second stages
   Each preamplifier integrates its drains until they trip the next stage: rpp must rise
   to the threshold of M19 before fpp falls, and fnp must fall by the threshold of M6
   before rnp rises. At ss_cold and 0.75 V that takes most of the first stage's 0.89 ns
   (Where the second drawing still loses its time), while the gain given up by tripping
   earlier costs the later stages little time, since they regenerate. The kit's
   low-threshold devices (nfet_01v8_lvt from 0.15 µm long, pfet_01v8_lvt from 0.35 µm)
   trip at a lower gate swing. Scratch copies of the second drawing's extraction with
   single devices changed, each run as ``signoff sim`` of ``comparator_block`` at
   ss_cold and 0.75 V; the power is that of the fourth comparator alone, on a supply of
   its own in a scratch copy of the same bench, at tt and 0.825 V over three periods:

   ===============================================================  ========  =======
   Change in the second drawing's extraction                        Delay     Power
   ===============================================================  ========  =======
   as drawn                                                         1.722 ns  305 µW
   M19, M21 low-threshold, 1.4/0.7 µm as drawn                      1.651 ns
   M19, M21 low-threshold, 2/0.5 µm                                 1.581 ns
   M19, M21 low-threshold, 1.5/0.35 µm                              1.528 ns  304 µW
   M6, M8 low-threshold, 2/0.35 µm as drawn                         1.543 ns  341 µW
   M19, M21 at 2/0.5 µm and M6, M8, all low-threshold               1.484 ns
   as above, and the NMOS path's latch inputs low-threshold         1.514 ns
   as above, and the PMOS path's latch inputs instead               1.477 ns
   M19, M21 and M6, M8 at 3/0.35 µm, all low-threshold              1.439 ns  377 µW
   ===============================================================  ========  =======

   That last copy gave 3.26 and 1.94 mV of offset sigma at 0.75 and 0.90 V over 30
   samples, against 4.33 and 2.54 mV as drawn. The power that M6 and M8 add is spent in
   the reset. fnp takes 0.3 to 0.6 ns to refill after the evaluation, and until it
   does the low-threshold M6 holds rnp up against its reset M7, and rnp holds M35 and
   M37 on against the latch's precharge: 0.3 ns into the reset rnn was still at 1.08 V,
   against 0.18 V with the standard device. A weaker M7 (0.42/0.3 µm) left the power at
   336 µW. A faster refill helps: with M19, M21 at 1.5/0.35 µm and M6, M8 at 2/0.35 µm,
   M4 and M5 of 1, 1.5 and 2 µm gave 339, 318 and 309 µW and 1.447, 1.454 and 1.484 ns.
   A PMOS on CLKB above each of M6 and M8 (1 or 2/0.15 µm) took the power from 350 to
   326 and 327 µW but slowed the decision by 77 ps.

   The first redraw put M19 and M21 at 1.5/0.35 µm (0.53 µm²) in the old footprint: it
   gave 1.447 ns in ``comparator_block`` and 4.63 mV of offset sigma at 0.75 V, so M19
   and M21 are back at 1 µm², as two fingers of 1.5/0.35 µm. The second redraw (that,
   and M4, M5 at 1.5 µm) gave 3.70 and 2.08 mV, 1.471 ns in ``comparator_block`` and
   338 µW, but 1.503 ns in the converter's ``comparator_delay``, where the slowest
   decision is the input that crosses from 150 mV to -1 mV 0.55 ns before the edge.
   Copies of that extraction in ``comparator_delay`` at ss_cold and 0.75 V:

   ===============================================================  ========  =======
   Change in the second redraw's extraction                         Delay     Power
   ===============================================================  ========  =======
   as drawn                                                         1.503 ns  338 µW
   M6, M8 at 3/0.35 µm, two fingers                                 1.461 ns  349 µW
   as above, and M4, M5 back at 1 µm                                1.461 ns  378 µW
   M4, M5 at 2 µm                                                   1.528 ns
   M4, M5 at 1 µm                                                   1.478 ns
   the PMOS path's latch inputs low-threshold                       1.509 ns
   ===============================================================  ========  =======

   The third redraw, now drawn, has M6, M8 as two low-threshold fingers of 1.5/0.35 µm
   with rnp between them, M19, M21 as two low-threshold fingers of 1.5/0.35 µm with fpn
   on both outer strips, and M4, M5 at 1.5/0.15 µm. Its figures (``signoff sim
   signoff/kradroop.toml BENCH --corner C``): ``comparator_delay`` 1.484 ns at ss_cold
   and 0.75 V (the late crossing), 1.266 and 1.302 ns at 0.825 and 0.90 V, at most
   1.243 ns at ss_hot, 0.836 ns at tt and 0.563 ns at ff_cold, with no wrong decision;
   ``comparator_block`` 1.264 ns at ss_cold and 0.825 V; ``kickback`` at ff_cold
   6.42 mV on a tap and 6.82 mV on VDIV; ``offset`` 3.62 and 2.20 mV at 0.75 and 0.90 V
   (3.50 and 1.70 mV with ``--schematic``); ``droop`` 3.87 mW at tt, against 3.545 mW as
   drawn before. The power row stays in the pending list. The offset budget above
   and the crossings (Crossings) predate this change and were not run again.

Drawing the second floorplan
   - LVS found VDD and VSS shorted. The VDD rails' via stacks at the edges landed their
     metal2 on the VSS strap, so the VDD strap now runs 0.6 µm inside it.
   - Wires that stopped at a via's centre left notches under the spacing rule at their
     corners. Every wire now runs half its width past both of its end points.
   - A via on a strip of a single-finger device sits 0.06 µm from a via on that
     device's gate pad. Such gates are reached by a metal1 stub, or from the side where
     no strip has a via.
   - The kit generator's alternating gate contacts block every strip of the 4-finger
     discharge stack on both sides (the pads' metal1 overlaps the strips' by 0.02 µm).
     The stack's strips are reached by vias, and its inner VSS strip by a metal1 bar
     below the row.
   - Joining each inverter's two gates in poly instead of metal1 left fpn at 4.16 fF. The
     gate pads that only the poly joins were under the metal1 area rule, so each has
     0.29 by 0.29 µm of metal1.

Third drawing
   The third drawing keeps the second floorplan and changes only what the overshoot row
   and the offset at ff_cold asked for. The 4-finger discharge stack of each latch node
   now has ln (lp) on its outer strips and VSS in the middle. The outer strips join on
   metal2 above the fingers and climb to the ln track on metal3, the middle strip rises
   to the VSS rail beside M37's gate pad, and rnp reaches that pad on metal3 instead of
   metal2. M59 and M60, the late-clock inverter of each half, stand in the free column
   at the cell's edge in row A, with their gates joined in poly and CLKB brought from
   its spine on metal1. Their output rises on metal2 through row B to M63, the
   0.42/0.3 µm dummy in the free corner of row B, whose strips join rpn's riser, which
   now comes down from row C. M27,
   M28, M47 and M48 are 0.42 µm wide, M31, M32, M34 and M36 1.3 µm and M23 to M26 1.5
   and 1 µm, each grown away from its gate pad, so only M28's drain via, the jog of fpn
   to M26's gate and the poly between M25 and M26 moved. Row B has no room for the 2 µm
   devices of the offset study without moving the stack and its five crossing nets, so
   1.3 µm is the tallest that fits. The area is unchanged (804 µm²), DRC is clean and
   LVS matches, and the crossed-input fault patch still applies.

Drawing the third floorplan
   - The metal1 riser from the stack's middle strip to VSS first overlapped that strip's
     metal1 by 0.055 µm and left a sliver under the width rule. A bar across the strip's
     full width now joins them.
   - The via from the ln line on metal2 up to metal3 sat 0.135 µm from the via on the
     outer strip, a notch in one net's metal2. A metal2 fill spans both.
   - Metal3 needs 0.3 µm of spacing, not 0.14 µm as metal1 and metal2 do, so that via's
     centre sits 0.7 µm from the rnp riser's on metal3 (0.37 µm between the metal).
   - The late release of M4 and M5 passed DRC, LVS and every corner, and failed at the
     1.62 V, 100 C crossings (Drains beyond the rails). The crossings now run before a
     change to a reset's timing is kept.

Encoder benches in Icarus
-------------------------

Wrong bit counts in Icarus
   The first encoder bench applied no single bubbles and found none of the 56 double
   bubbles in its table. Icarus 13 gave wrong results for ``$countones`` of an expression
   that calls a function (``vector ^ thermometer(n)`` counted 9 bits in a 7-bit vector),
   so every vector looked 7 bits from any code. The bench's own group checks reported it
   as two failures. The difference is now stored in a variable before it is counted.

Table as a parameter
   Icarus 13 stops on an unpacked array parameter ("not supported yet"). The
   double-bubble table is a variable that is filled in an initial block.

Encoder flow
------------

Encoder misses 4 ns at the slow Liberty corner
   With the flow's defaults, Yosys maps the ones count onto the kit's full- and
   half-adder cells, about 1 ns a stage in ``ss_n40C_1v60``, and the routed encoder
   missed setup by 1.18 ns. Without the adder cells, ABC's speed script built an OR3 and
   O311A chain, and ``or3_1`` alone takes 1.0 ns at the slow corner, 2.7 times its
   typical delay against 2.2 for the median cell. That missed by 0.25 ns after routing,
   and the resizer could not repair it. ``flow/config.mk`` clears ``ADDER_MAP_FILE`` and
   sets ``ABC_AREA = 1``, which maps the count to nand2 and nand3 trees. The
   register-to-register path then has 1.1 ns to spare, and the worst routed slack is
   0.114 ns, on the THERM input at the slow corner.

Slow and fast Liberty corners
   At 1.6 V the ss library at -40 C is about 4% slower than the one at 100 C
   (temperature inversion), so it is the slow corner. No ff library reaches 1.98 V, so
   the 1.95 V one stands in, which leaves the fast corner's hold slack slightly
   optimistic. The flow times both corners with one set of wire parasitics.

Encoder power on transistors
   The droop record runs the routed encoder as the kit's cells from the flow's CDL, with
   each net's SPEF capacitance to ground. It draws 0.18 mW at tt, about half of what
   OpenSTA gives from the Liberty files at 0.2 toggles a conversion on each THERM bit
   (0.35 mW). The droop record takes about twice as long as with d_cosim.
   In the droop record of the CI run at tt, CODE swings from 0 to the supply and its
   last transition comes at most 0.68 ns after the rising CLKD edge that launches it,
   well inside the 3 ns that the receiver's 1 ns setup leaves.

Model
-----

The Python model (``kradroop/model.py``) takes block figures of one corner and gives the
seven rail thresholds and the probability of each code. Every parameter is in volts at
the comparator, one value for each comparator. Comparator k decides on VDIV - TAPk at
its evaluating edge, and VDIV there is the divided rail plus whatever kick is still on
it, so it trips where ``r_k * VCORE = TAP_k + Vos_k - kick_k``::

   T_k     = (TAP_k + Vos_k - kick_k) / r_k
   sigma_k = sqrt(noise_k^2 + sigma_os,k^2) / r_k
   P(comparator k says above | VCORE) = Phi((VCORE - T_k) / sigma_k)

For example, a ratio 1% high moves threshold 1 by -14.9 mV and threshold 7 by -17.8 mV,
and 1 mV of offset moves its own threshold by 2 mV and no other. We take the seven
comparators as independent and add the probability of each of the 128 thermometer
patterns to the code that the encoder makes of it after its majority correction (1 below
comparator 1, 0 above comparator 7). The code-error rate of a rail level is one minus the
probability of its ideal code. With noise alone it is the rate of one part, and with the
offset spread added it is the rate over parts.

The ``model`` bench makes every parameter itself at the corner it runs, through the
configured cells, so the comparator and the CLKBIAS generator are their extracted
layouts.

================  =====================================================================
Parameter         Block run
================  =====================================================================
r_k               Divider alone, rail through 0.5 Ω, operating point with the rail at
                  each ideal threshold (VDIV over VCORE)
TAP_k             Ladder alone, references through 10 Ω, operating point
Vos_k             Seven comparators and their latches on one clock generator and CLKBIAS
                  generator, each input through 10 Ω at its tap level. One run finds
                  every trip by a binary search, 16 mV steps halving to 0.125 mV, with
                  each input moved after each decision as in the offset bench. The trip
                  lies midway between the highest input read negative and the lowest
                  read positive, inputs read at the pins 20 ps before CLK.
kick_k            Front end with the rail held six conversions at each threshold that
                  the model gives before the kick. It is the mean over the last three of
                  (VDIV - TAP_k) - (r_k VCORE - TAP_k), 20 ps before CLK.
sigma_os,k        Pelgrom sigma of each input pair's threshold difference, from the gate
                  area of each side in the netlist and the kit's mismatch slope, times the
                  pair's sensitivity at tap k. The sensitivity is the shift of the trip
                  when that pair's INP gates alone are moved by 10 mV.
noise_k           ``benches/noise.sp`` with vcm at the levels of taps 1, 4 and 7
                  (noise_mv), and quadratic in tap number between them
================  =====================================================================

The sensitivities show which pair decides. At tt the NMOS pair's is 0.01 at tap 1 and
1.00 at tap 7, and the LVT PMOS pair's the reverse, crossing near tap 4. At ff_cold the
PMOS pair carries taps 1 to 5. Note that sigma_os leaves out the inverters and latch
behind the pairs. At tt it gives 3.63 mV at tap 1 and 1.12 mV at tap 7, where the
30-sample offset row measured 4.50 and 2.68 mV on the first extracted floorplan (4.33
and 2.54 mV on the second), so the code-error rates over parts and the mismatch record
are optimistic by about that ratio.

The same bench checks the model on transistors. The whole front end runs with the rail
visiting seven levels, one for each threshold, each held four conversions, and THERMk at
the CLKD edge after the last of them narrows threshold k's bracket. The brackets start
8 mV either side of the model's thresholds and are halved eight times. One run of each
step approaches every level from below (the rail starts in bin 0 and climbs a bin at a
time) and a second, beside it, approaches from above. A threshold that never leaves a
window edge reads at that edge and is counted in ``thresholds_outside_windows``, so a
model that is more than 8 mV off can never pass. ``threshold_error_mv`` is the worst of
the fourteen model-to-transistor differences, and ``model_error_mv`` the model's worst
threshold against ideal, which the row ``model_thresholds`` holds to 15 mV at every
corner. The search reads THERM and leaves the encoder out. The table below is the CI run
of the first comparator floorplan, when the whole bench ran at every corner; ``model`` now
runs at tt alone (CI time, below).

==============================  =======  =======  =======  =======
Figure                          tt       ss_cold  ss_hot   ff_cold
==============================  =======  =======  =======  =======
Model against transistors (mV)  0.41     1.41     1.47     1.30
Model against ideal (mV)        1.23     1.34     0.96     1.61
Transistors against ideal (mV)  1.14     2.00     1.72     1.32
Code-error rate, noise          0        0        0        0
Code-error rate, with offsets   7.0e-4   3.6e-4   8.9e-5   6.9e-4
Run time (min, two jobs)        10.3     11.3     9.8      10.2
==============================  =======  =======  =======  =======

With the second floorplan, its CI run gave 0.52 mV for the model against transistors
at tt, 1.96, 1.28, 0.98 and 2.29 mV for the model against ideal, and code-error rates
with offsets of 9.2e-4, 3.8e-4, 2.2e-4 and 1.0e-3 at tt, ss_cold, ss_hot and ff_cold.
With the low-threshold second stages, a ``signoff run`` of that version gives 0.53 mV,
then 0.88, 1.09, 1.24 and 1.80 mV, and rates of 3.2e-4, 0, 2e-16 and 9.5e-4.

The ramps gave 1.49, 1.47, 0.55 and 2.60 mV against ideal with the first floorplan
(1.44, 1.44, 1.45 and 3.46 mV with the second, 1.44, 1.45, 1.45 and 1.47 mV with the
low-threshold second stages), with their 1 mV steps and longer history. Most of the model-to-transistor difference is the spread between the two
approaches (up to 1.4 mV at ss_cold), which the model does not have, since it holds one
kick for each threshold.

Bench stalled at a clock edge
   The first model runs stopped with "Timestep too small" at the very end of a
   transient, because the stop time fell on the next rising edge of the clock. Every
   clocked run of the bench now stops 1.5 ns after its record, clear of an edge.

Repeated last time point
   ngspice sometimes writes the last time point of a wrdata table twice, which the
   waveform reader refuses as time that does not increase. The bench drops that one row.

Noise deck at ss_cold and tap 5
   At ss_cold and 0.85 V the PMOS preamplifier does not trip within the phase, and the
   bench's own log check took the failed measure for a failed run. It now lets through
   the four measures that the noise bench lists as may_fail, and no other.

Divider slip caught by the model
   The planted fault ``divider_unit_length`` makes one lower divider unit 4.5 µm long
   instead of 5.4 µm. The model reads a ratio 1.73% low, and model_error_mv reads 27.5,
   26.7, 26.7 and 28.4 mV at tt, ss_cold, ss_hot and ff_cold. The compensation MIM no
   longer matches the resistors, so VDIV settles slowly after each 50 mV jump of the
   search, and the transistor thresholds approached from above read up to 6.5 mV above
   the model.

Clocks and references
---------------------

CLKD delay node never settled
   res_high_po_0p35 is about 2.1 kΩ per µm of length, not 0.9 kΩ, so four 10 µm units
   made 83 kΩ and a 2.9 ns time constant, and CLKD came at 3.26 ns. The delay now uses
   two units, and an NMOS on CLK resets the node every cycle so each edge starts
   from 0 V.

PMOS-gated delay charge
   Charging the delay node through a PMOS added its threshold spread to CLKD. The
   node now charges straight from CLKB. An inverter with a high switching threshold
   after the RC, meant to offset the RC's corners, added spread of its own and was
   replaced by plain 2/6 inverters.

CLK and CLKB skew under the real load
   With equal 300 fF loads CLK and CLKB crossed within 3 ps, but with the real
   comparators the skew grew to 18 to 41 ps, because CLKB carries the LVT PMOS tail
   gates. The CLKB driver's PMOS is 1.8 times wider, and a cross-coupled pair ties
   the two outputs.

CLKBIAS pulled by the comparators
   With 3 and 6 µm switches CLKBIAS sat 9 to 14 mV off its level 1.5 ns after an edge,
   because the PMOS preamplifier's drains fall then and pull CLKBIAS through the
   discharge devices. Asymmetric LVT switches brought this to 2.6 to 3.6 mV, except
   7.5 mV at ss_hot, which is open. Extra MIM on CLKBIAS helped little and pulled the
   levels inward.

Divider current
   The 12 kΩ divider took 0.22 mW of the power row from VCORE at tt, and that current
   bought nothing, because the step response comes from the MIM and the 49 pF on VDIV
   holds the kick. Every unit is now 12 µm long in place of 5.4 µm, about 3 kΩ a unit
   and 24.3 kΩ in all at tt (6.1 kΩ Thevenin). The divider draws 68 µA at a 1.65 V rail
   and 76 µA at 1.85 V. The MIM on both halves is as it was, so the ratio still holds at
   every frequency, and each tap chain is still fourteen divider units and seven MIM
   units, a seventh of VDIV's network, because the ladder takes its unit length from the
   same parameter in ``cells/type_support_sheets.py``. The noise on VDIV stays the kT/C
   of its MIM, 9.2 µV rms at tt, since the larger resistance only narrows the band
   (scratch ``.noise`` deck of the divider with 100 fF of wire). The planted fault
   ``divider_unit_length`` now shortens RL3 to 10.2 µm, which gives a ratio of 0.4913 at
   tt, as the 4.5 µm unit did before.

   ``divider_step`` gives 1.30, 1.41, 1.40 and 1.22 ns at tt, ss_cold, ss_hot and
   ff_cold, and ``kickback`` at ff_cold and tap 1 gives 6.41 and 6.84 mV, both with the
   comparator of the second redraw (``signoff sim signoff/kradroop.toml BENCH --corner
   C``). The divider's time constant is now about 300 ns, so the kick that builds up
   when the clock starts takes longer to leave VDIV, and at tt ``divider_step`` reads a
   ratio error of -2.2 mV of rail in place of -1.5 mV. The matched tap networks carry
   the same slow term, so the comparators see most of it as common mode.

CLKB driver kept
   With a standard-threshold M16 the CLKB driver's PMOS (MP3B) could shrink from 43.2 to
   37 µm, which with the lighter tails took the clock generator from 0.809 to 0.740 mW
   at tt (``clkbias_levels``), almost all of it from the tails. M16 stays low-threshold
   (Drains beyond the rails), and with it the smaller driver slows the CLKB rise (133
   against 120 ps at tt), so MP3B stays at 43.2 µm.

Benches
-------

CI time
   The CI run of the version that added the model, the encoder's flow and the encoder on
   transistors took 61 minutes on 8 cores (66 minutes for the next, with the same
   figures), against 34 minutes before them and the aim of 30 minutes. The converter's rows took 36 minutes and its planted faults 23 minutes. The
   model's bench runs about 10 minutes on two ngspice jobs at each corner, and the
   divider fault reruns it at all four, and the droop record takes twice as long with
   the encoder's cells. A shorter threshold search (three conversions a level or seven
   steps) would save about a quarter of the model's time, and was not tried.

   In that run the model bench took about 5 minutes a corner for its block runs and 10.5
   for the transistor threshold search. Only the row ``model``, at tt, reads the search.
   ``model_thresholds`` and the divider fault need only the block runs. The bench now has
   a second form, ``model_blocks`` (``python3 -m kradroop.model_bench blocks``), which
   stops after the model. ``model_thresholds`` reads it at every corner, and the full
   bench runs at tt alone. The model-to-transistor figures at ss_cold, ss_hot and
   ff_cold in the Model section come from the CI runs before the split, and CI no longer
   prints them.

   The CI run of the second comparator floorplan, the first with the split bench, took
   62 minutes (58 minutes for the next, with the same figures). Its faults took 12 minutes instead of 23, since the divider fault now
   reruns only ``model_blocks``. Its rows took 47.5 minutes instead of 36. Every run in
   it took 15 to 25% longer than the same run in a local ``signoff run`` of the same
   version just before, where the rows took 38 minutes. The ramp at ff_cold, the longest
   run, took 29 minutes against 24 there and 23 in the CI run before. Steps of 2 mV of
   rail from 4 to 16 mV away from each threshold, keeping 1 mV within 4 mV, would take
   about a third off the ramp; it was not tried.

   The CI run of the low-threshold second stages took 67 minutes, with the converter's
   rows at 51 minutes and its faults at 14, and gave the same figures as a local
   ``signoff run`` just before.

   The CI run of the third drawing, with the project rows overshoot and offset_ff_cold
   (60 more offset samples), took 67 minutes on 8 cores and 482 minutes of user time,
   with the converter's rows at 53 minutes and its faults at 12. A few simulations ran
   beside it at low priority. The ramp at ff_cold is the slowest run, at 28 minutes
   against its limit of 100 minutes. The model bench took 15 minutes at tt (limit 50) and
   ``model_blocks`` 6 to 7 minutes a corner, so its limit went from 20 to 25 minutes
   after this run (a time limit changes no figure). Every other run took at most
   6 minutes (``droop``) against the default limit of 30 minutes, so every limit is at
   least three times the run's time in this run.

CI past its time limit
   On a host whose cores ran about 2.6 times slower, the CI run of the third drawing took
   168 minutes and 1234 minutes of user time with the same figures, and CI stops a run at
   120 minutes. A front-end run spends its time on 20 ps steps of a circuit of 4075
   equations. One offset run took 2404 time points and 69 s for 43.5 ns, three fifths of
   it in device evaluation (ngspice ``rusage``). The offset samples took about 450
   core-minutes of that CI run (120 runs of four 51.5 ns staircases), the ramps 264 and
   the model's block runs about 290 with the divider fault's reruns, since each offset
   search there took four runs. So the runs were made shorter, and the circuit and the
   step stay as they were. Each figure below is from ``signoff sim signoff/kradroop.toml
   BENCH --corner C`` on that host:

   * The offset bench finds the trip point in one transient by a binary search. After
     each decision a behavioural source moves the rail by the next step, down after a
     positive decision (THERM4 high) and up after a negative one, and the offset is
     midway between the lowest input read positive and the highest read negative. Steps
     of 16 mV halving to 0.25 mV reach 32 mV either side, where the largest of the 120
     samples was 7.5 mV. With the moves 2.2 ns after CLKIN rises, the 30 samples gave
     3.36 and 1.87 mV at tt (0.75 and 0.90 V) and 3.80 and 1.70 mV at ff_cold, against
     3.39, 1.87, 3.79 and 1.70 mV from the staircases, and no sample moved by more than
     0.18 mV. A run takes 71 s in place of about 230 s.
   * The model's offset searches do the same for its seven comparators at once, one run
     a search in place of four, with steps down to 0.125 mV. At tt the offsets moved by
     0.01 mV and ``model_blocks`` took 386 s in place of 1091 s, still with seven noise
     runs.
   * The model's noise runs at taps 1, 4 and 7, quadratic in between. Such a fit through
     the CI run's seven noise figures came within 2% of the other four at every corner.
   * The ramps step 4 mV from 4 to 16 mV off each threshold, 217 conversions in place
     of 469. At tt every threshold came within 1 mV of the earlier ramp, and the run took
     25.6 minutes in place of 66.6.
   * ``divider_step`` holds each rail step for 52 ns in place of 100 ns. At tt it gives
     the same 1.30 ns. Its ratio error, read later in a shorter record, is -2.72 mV of
     rail.

   Three more savings were tried and dropped. A 50 ps step cap in place of 20 ps made an
   offset run 2.3 times faster but moved its trip point by 0.87 mV (-5.08 against
   -5.95 mV, seed 1 at tt and 0.75 V), so every bench keeps its step. A kick run of four
   conversions a threshold, read over the last two, took a third off that run but raised
   the kicks at taps 2 to 7 by up to 0.16 mV, because the later thresholds come sooner
   after the clock starts while VDIV's slow kick is still building. The model then sat
   1.68 mV from the transistor search at tt in place of 1.37 mV, so the kick run keeps
   six conversions. ngspice's KLU solver took 6% off an offset run and was not adopted.
   The first divider run with 50 ns windows read 3.3 ns, because its later steps no
   longer fell 1 ns before a clock edge, and the steps now sit 52 ns apart.

   The clean-clone CI run of this version on that host took 112 minutes on 8 cores and
   737 minutes of user time, with the converter's rows at 81 minutes and its
   faults at 26. The ramps took 40 to 50 minutes each there, since signoff starts
   them after the 60 offset samples at tt, and they shared the cores with the model bench
   and the last offset samples. This is under the 120 minutes that CI allows, but with
   little margin on a slower host, and far above its aim of 30 minutes. In that run the
   worst ramp threshold at ff_cold read 1.54 mV against 2.47 mV on the longer ramps, and
   THERM's least setup and hold on the ramps 1.01 ns (ss_cold) and 2.07 ns (ff_cold)
   against 0.88 and 2.05 ns. The shorter record changes which conversions lie near each
   trip and when, and the cause was not looked into further. The datasheet keeps the
   longer ramps' THERM figures.

Search inputs moved before a late decision
   The first CI run of the binary searches failed ``model_blocks`` at ss_cold with
   "comparator 4 input does not follow its search". At 0.5 mV from its trip, comparator
   4's decision reached THERM 2.68 ns after CLKIN rose, as the comparator went into
   reset, and the inputs then moved from 2.3 to 3.3 ns, so part of that step went the
   wrong way. The bench's check of each input against the state that the decisions ask
   for caught it. Both searches now move the inputs from 3.0 ns after CLKIN rises (for
   0.5 ns in the model's bench, 0.1 ns in the offset bench), and the offset bench reads
   each decision from THERM4 2.5 ns after CLK, as its search takes it, in place of OUTN4
   at 1.8 ns. Three samples at tt gave the same offsets within 0.1 µV, and one at
   ss_cold searched cleanly down to 0.25 mV.

Variable in a wrdata file name
   The kickback bench's first waveform dump, ``wrdata kick_side_$side.dat``, voided the
   run with "side.dat: no such variable", since ngspice reads the dot as part of the
   variable's name. The bench now writes ``kick_above.dat`` under an ``if`` on the side.
   Its transient also repeats a time point at breakpoints, which ``read_wrdata`` refuses
   unless it is asked to drop repeated times, as the datasheet plot does.

CLKBIAS levels swapped in the kickback bench
   The first kickback run printed a 202 mV CLKBIAS error 1.5 ns after the
   edges. The bench read the reset level just before CLK rose and the
   evaluation level just before it fell, but had the two names swapped, so
   each level was compared with the other one. The names now follow the phase.

CLKBIAS error read too near the edge
   The first CI run's kickback bench put CLKBIAS 23 to 37 mV from its level 1.5 ns
   after the edges, while ``clkbias_levels`` gave 2.6 to 7.5 mV for the same circuit.
   The kickback bench read the settled level 50 ps before the clock edge, where the
   edge already feeds through, and after only ten cycles. It now reads the level
   200 ps before the edges of cycles 25 to 29, as ``clkbias_levels`` does, and gives
   2.8 mV at tt and 8.1 mV at ss_hot (tap 4).

Deck parameters in .control
   A ``.param`` value is not visible inside ``.control``, so ``let half =
   vdd/2`` failed and the measure after it voided the run. The benches take the
   supply from the simulated vector (``v(vdda)[0]``).

Measures printed as figures
   ngspice prints every ``meas`` result as ``name = value``, and signoff reads those as
   figures too. The CLKBIAS bench sends its measures to /dev/null and prints only its
   figures.

Expressions in .control
   In ``.control``, ``<`` and ``>`` redirect output, so comparisons use ``lt`` and
   ``gt``, and negative numbers in ``compose values`` need parentheses.

Simulation step
   A 2 ps print step also capped the internal step and made a clock run take about 7
   minutes. A 10 ps step with a 50 ps cap gives the same figures within 1 ps and
   0.1 mV.

Reference source impedance
   With 50 Ω in series with each reference, TAP1 and TAP7 sat 3.6 mV inside their
   ideal values (7.2 mV of rail), because the ladder's 100 µA drops 5 mV across each
   source. The converter benches use 10 Ω, and the datasheet must ask for references
   of a few ohms.

Offset beyond the first ramp
   In the first full run one of thirty samples at tt and 0.75 V printed no trip,
   because its offset lay outside the first ramp's -16 to +16 mV once the ramp's
   own kickback history was counted, and the sigma read 183 mV. The first ramp now
   spans -40 to +40 mV in 8 mV steps, and four ramps, each four times finer, end
   near 0.13 mV.

Noise bench at ss_cold and 0.90 V
   There the PMOS preamplifier does not trip its inverter within the evaluation
   phase, so the measure of its integration time found nothing and voided the run.
   Such a preamplifier is meant to integrate for the whole phase, and the bench
   already set that value first. The bench lists those measures as ones that may
   fail.

Crossings
---------

The four CI corners leave out several combinations that the supply range (1.62 to
1.98 V) and the junction range (-20 to 100 C) allow. We ran the shortest bench of each block
once at seven of them, outside CI, on the circuits of commit fc7de83, whose comparator
is the one drawn in 49f2e19. The comparator and the CLKBIAS generator are their
extracted layouts, and the divider, ladder, clock generator and latch are schematics.

===============  =======  =========  ========  =================
Crossing         Process  VDDA (V)   Temp (C)  Res and cap
===============  =======  =========  ========  =================
ff_hot_low       ff       1.62       100       low
sf_low_hot       sf       1.62       100       high
sf_high_cold     sf       1.98       -20       low
fs_low_hot       fs       1.62       100       high
fs_high_cold     fs       1.98       -20       low
ss_cold_rc_low   ss       1.62       -20       low
ff_cold_rc_high  ff       1.98       -20       high
===============  =======  =========  ========  =================

Each entry below is the worst over the bench's points, with the point in parentheses.
Delay is at 1 mV over common modes of 0.75, 0.825 and 0.90 V, and the wrong decisions
are counted among the ten that ``comparator_delay`` checks in each run. The bench
reports a delay of 1000 ns for a run with a wrong decision. Overshoot is the worst
excursion of any node of comparator 4 beyond VDD or below VSS in the same runs, with
the node that ``comparator_delay`` names. Kickback is with a 10 mV input at taps 1, 4
and 7, and noise is at 0.75 and 0.90 V. Divider settling is the time from the rail step
to the first sample within 5 mV of rail, and a figure below 4 ns means the first sample
after the step. The CLKBIAS levels are the reset and evaluation levels as fractions of
VDD, once in the front end (``clkbias_levels``) and once on the generator alone under
the discharge gates (``clkbias_block``). The kickback aim is 7 mV, and 9 mV at
fs_high_cold.

.. list-table::
   :header-rows: 1
   :widths: 13 10 7 9 9 7 8 10 10 7 7 13

   * - Crossing
     - Delay (ns)
     - Wrong decisions
     - Kickback, worst tap (mV)
     - Kickback, VDIV (mV)
     - Noise (mV rms)
     - Divider settling (ns)
     - CLKBIAS, front end
     - CLKBIAS, block alone
     - CLKD delay (ns)
     - CLK/CLKB crossing (ps)
     - Overshoot (V)
   * - Limit or aim
     - 1.5, aim 1.3
     - 0
     - 10, aim 7 (9)
     - 10, aim 7 (9)
     - 1.5
     - below 4
     - at least 0.5611 / at most 0.4388
     - at least 0.5611 / at most 0.4388
     - about 2.8
     - 30
     - 0.25
   * - ff_hot_low
     - 1000 (0.900 V), 0.833 (0.750 V) elsewhere
     - 3 (0.900 V)
     - 5.28 (tap 1)
     - 5.50 (tap 7)
     - 0.283
     - 1.31
     - 0.5619 / 0.4370
     - 0.5642 / 0.4339
     - 2.76
     - 57.6
     - 0.176 (0.750 V, fpn above VDD)
   * - sf_low_hot
     - 1000 (0.900 V), 1.007 (0.825 V) elsewhere
     - 3 (0.900 V)
     - 6.69 (tap 7)
     - 6.80 (tap 7)
     - 0.299
     - 1.35
     - 0.5606 / 0.4402
     - 0.5626 / 0.4364
     - 3.08
     - 48.0
     - 0.167 (0.750 V, fpn above VDD)
   * - sf_high_cold
     - 0.718 (0.750 V)
     - 0
     - 6.34 (tap 7)
     - 6.46 (tap 7)
     - 0.206
     - 1.25
     - 0.5642 / 0.4345
     - 0.5666 / 0.4311
     - 2.58
     - 27.8
     - 0.228 (0.825 V, rnp below VSS)
   * - fs_low_hot
     - 0.992 (0.900 V)
     - 0
     - 3.49 (tap 1)
     - 3.92 (tap 1)
     - 0.267
     - 1.35
     - 0.5574 / 0.4412
     - 0.5603 / 0.4379
     - 3.24
     - 73.9
     - 0.190 (0.750 V, xn above VDD)
   * - fs_high_cold
     - 0.646 (0.825 V)
     - 0
     - 9.01 (tap 1)
     - 9.44 (tap 1)
     - 0.185
     - 1.25
     - 0.5624 / 0.4354
     - 0.5650 / 0.4325
     - 2.64
     - 42.6
     - 0.218 (0.750 V, rpp below VSS)
   * - ss_cold_rc_low
     - 1.449 (0.750 V)
     - 0
     - 7.57 (tap 7)
     - 7.66 (tap 7)
     - 0.224
     - 1.39
     - 0.5667 / 0.4327
     - 0.5665 / 0.4305
     - 2.76
     - 37.8
     - 0.168 (0.750 V, rnp below VSS)
   * - ff_cold_rc_high
     - 0.556 (0.750 V)
     - 0
     - 4.95 (tap 1)
     - 5.28 (tap 1)
     - 0.194
     - 1.22
     - 0.5594 / 0.4397
     - 0.5625 / 0.4360
     - 2.95
     - 23.8
     - 0.226 (0.825 V, rnp below VSS)

Every crossing settles the divider at the first sample, stays far inside the noise
limit and keeps every node of comparator 4 within 0.25 V of the rails. The largest
excursion is 0.228 V (sf_high_cold, 0.825 V, rnp below VSS), and ff_cold_rc_high comes
next at 0.226 V. The divider's ratio error lies between -0.84 (ff_cold_rc_high) and
-3.08 mV (sf_low_hot) of rail. The kickback bench's own CLKBIAS readings lie between
0.5555 and 0.5654 VDD in reset and between 0.4333 and 0.4427 VDD in evaluation. These
figures miss:

Wrong decisions at 0.90 V in ff_hot_low and sf_low_hot
   At both crossings, with the input at 0.90 V, comparator 4 decided every +1 mV
   conversion that follows -150 mV wrong (conversions 6, 10 and 12), while the -1 mV
   conversions decided right. A copy of the bench that writes the nodes showed the cause:
   M4 and M5 then took their gates from the late clock, which followed CLKB's slow edge,
   so they held fnp and fnn at VDD for about 180 ps while the pair already drew its full
   current. The drains then fell together, 2 mV apart when rnp and rnn tripped, and the
   PMOS path decided instead. M4 and M5 are on CLK again (Drains beyond the rails), and
   ``comparator_delay`` at all seven crossings on that version (commit 0097352) decides
   every conversion right. Its delays and excursions are in the next entry.

Crossings with M4 and M5 on CLK
   ``comparator_delay`` was run again at the seven crossings on commit 0097352, the
   final drawing. Every conversion decides right at every crossing and common mode. The
   worst delay is 1.458 ns (ss_cold_rc_low, 0.75 V), and then 1.080 ns (sf_low_hot,
   0.90 V). fnn is the worst node everywhere, as at the corners: 0.338 V above VDD at
   ff_cold_rc_high, 0.330 V at sf_high_cold, 0.304 V at sf_low_hot, 0.301 V at
   ff_hot_low, 0.294 V at fs_high_cold, 0.256 V at fs_low_hot and 0.248 V at
   ss_cold_rc_low, each at 0.90 V. ``kickback`` at fs_high_cold and tap 1 gives 9.13 mV
   on the tap and 9.55 mV on VDIV, under the 10 mV limit and over the 9 mV aim. The other
   benches of the table above, and ``comparator_delay`` at ff_cold_rc_high and 0.825 V,
   were not run again on this commit. Commands as below, with ``--corner`` naming one
   crossing and ``--at vcm=`` or ``--at tap=`` one point.

Delay aim at ss_cold_rc_low
   The worst delay there is 1.449 ns at 0.75 V, which is inside the 1.5 ns limit and
   0.149 ns over the 1.3 ns aim. At 0.825 and 0.90 V it is 1.194 and 1.243 ns. The
   1.0 ns stretch is missed at all three common modes of ss_cold_rc_low, and at
   sf_low_hot and 0.825 V (1.007 ns).

Kickback aim at fs_high_cold and ss_cold_rc_low
   At fs_high_cold, with the input at tap 1, the kick is 9.01 mV on the worst tap and
   9.44 mV on VDIV. That is 0.01 and 0.44 mV over the 9 mV aim there, and leaves
   0.99 and 0.56 mV under the 10 mV limit. The other two inputs stay under 9 mV
   (8.93 and 8.82 mV on the worst tap, 6.26 and 2.82 mV on VDIV at taps 4 and 7). At
   ss_cold_rc_low every input gives more than 7 mV on the worst tap (7.11, 7.56 and
   7.57 mV at taps 1, 4 and 7), and the input at tap 7 gives 7.66 mV on VDIV. The
   5 mV stretch is missed at every crossing except fs_low_hot.

CLKBIAS levels at fs_low_hot, sf_low_hot and ff_cold_rc_high
   On the generator alone only fs_low_hot misses, with a reset level of 0.5603 VDD,
   0.0008 VDD (1.4 mV) under the 0.5611 VDD of the ``reset_level`` row. Its evaluation
   level, 0.4379 VDD, is 0.0009 VDD inside its bound. In the front end three crossings
   miss both bounds:

   ===============  ============  =================
   Crossing         Reset (VDD)   Evaluation (VDD)
   ===============  ============  =================
   fs_low_hot       0.5574        0.4412
   sf_low_hot       0.5606        0.4402
   ff_cold_rc_high  0.5594        0.4397
   ===============  ============  =================

CLK and CLKB crossing
   Five crossings exceed the 30 ps that the clock generator is meant to hold:
   fs_low_hot (73.9 ps), ff_hot_low (57.6 ps), sf_low_hot (48.0 ps), fs_high_cold
   (42.6 ps) and ss_cold_rc_low (37.8 ps). sf_high_cold (27.8 ps) and ff_cold_rc_high
   (23.8 ps) hold it. The figure is the larger of the two edges' skews over cycles 25
   to 29.

CLKD comes 2.58 ns (sf_high_cold) to 3.24 ns (fs_low_hot) after CLK, which has no limit
of its own. The slowest decision, 1.449 ns at ss_cold_rc_low, leaves 1.31 ns before
that crossing's 2.76 ns.

Commands
   ``build/scratch/crossings.toml`` includes ``signoff/kradroop.toml`` and adds the seven
   crossings above as ``[[corner]]`` entries. ``build/scratch/crossings_clkbias.toml``
   does the same for ``signoff/kd_clkbias.toml``, and ``signoff validate`` accepts both.
   From the project root of a checkout of fc7de83::

      make build
      C=ff_hot_low,sf_low_hot,sf_high_cold,fs_low_hot,fs_high_cold,ss_cold_rc_low,ff_cold_rc_high
      signoff sim build/scratch/crossings.toml divider_step --corner $C -j 3 --out /tmp/crossings/divider_step
      signoff sim build/scratch/crossings.toml clkbias_levels --corner $C -j 3 --out /tmp/crossings/clkbias_levels
      signoff sim build/scratch/crossings_clkbias.toml clkbias_block --corner $C -j 3 --out /tmp/crossings/clkbias_block
      signoff sim build/scratch/crossings.toml comparator_delay --corner $C -j 3 --out /tmp/crossings/comparator_delay
      signoff sim build/scratch/crossings.toml kickback --corner $C -j 3 --out /tmp/crossings/kickback
      signoff sim build/scratch/crossings.toml noise --corner $C -j 3 --out /tmp/crossings/noise

   These 77 runs took 49 minutes on three cores of a shared machine (11.3 for
   ``divider_step``, 7.3 for ``clkbias_levels``, under 0.1 for ``clkbias_block``, 14.0
   for ``comparator_delay``, 14.1 for ``kickback`` and 2.1 for ``noise``).
