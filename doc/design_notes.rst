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

Benches
-------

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

