Kradroop datasheet
==================

Kradroop is a 3-bit, 250 MS/s flash monitor of a processor's core rail in SKY130. It
tells the power controller every 4 ns which of eight 50 mV bins the rail (VCORE, 1.45 to
1.85 V) sits in. A compensated poly divider halves the rail, seven four-stage dynamic
comparators compare it at once with the taps of a poly ladder, and a registered
bubble-correcting encoder turns the thermometer into CODE[2:0]. The analog blocks and the
encoder run from VDDA. The clock and the two ladder references come from outside.

Block diagram
-------------

::

   VCORE ─► divider ─► VDIV ─┬───────────► comparator ×7 ─► latch ×7 ─► THERM[7:1] ─► encoder ─► CODE[2:0]
                             │                ▲  ▲  ▲  ▲                                 ▲
   VREFH ─► ladder ─► TAP[7:1] ───────────────┘  │  │  │                                 │
   VREFL ─┘                                      │  │  │                        RSTN ────┤
   CLKIN ─► clock generator ─► CLK, CLKB ────────┴──┘  │                                 │
                        └────► CLKD ────────────────────┼─────────────────────────────────┴─► CLKD
                  CLK, CLKB ─► CLKBIAS generator ───────┘

Comparator k trips when VDIV crosses 0.725 + 0.025 k V, so the code thresholds on the
rail are 1.50, 1.55 ... 1.80 V. CODE counts the thresholds below the rail. A rail below
1.50 V reads 0 and a rail above 1.80 V reads 7, down to 1.40 V and up to 1.90 V at least
(the droop record holds both).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 60

   * - Pin
     - Direction
     - Use
   * - VDDA, VSS
     - supply
     - 1.62 to 1.98 V for the analog blocks and the encoder
   * - VCORE
     - input
     - the monitored rail, 1.45 to 1.85 V; the divider draws about 0.07 mA from it
   * - VREFH, VREFL
     - input
     - 0.925 and 0.725 V ladder references; the ladder draws 100 µA
   * - CLKIN
     - input
     - 250 MHz, 50% duty
   * - RSTN
     - input
     - asynchronous active-low reset of the encoder's two registers
   * - CODE[2:0]
     - output
     - number of thresholds below the rail, launched on the rising edge of CLKD
   * - CLKD
     - output
     - capture clock for CODE

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
   * - VDDA (V)
     - 1.62
     - 1.80
     - 1.98
   * - Junction temperature (C)
     - -20
     - 27
     - 100
   * - VCORE, converted range (V)
     - 1.45
     -
     - 1.85
   * - CLKIN frequency (MHz)
     -
     - 250
     -

References and clock
--------------------

The ladder's 2 kΩ string draws 100 µA from VREFH into VREFL, so each reference must come
from a few ohms: the benches drive them through 10 Ω. Every tap carries a MIM of a
seventh of VDIV's, which holds the comparators' kick common-mode, and the references do
not have to absorb it. VCORE is taken through the divider's 24 kΩ and its MIM, and the
benches drive it through 0.5 Ω on 1 ns edges.

CLKIN drives the clock generator, which makes CLK and CLKB for the comparators and CLKD,
CLKB delayed so that it rises about 2.8 ns after the evaluating edge of CLK at tt (2.59
to 3.13 ns over the corners). The comparators evaluate while CLK is high. The encoder
registers THERM on the rising edge of CLKD, corrects a single bubble by a three-bit
majority, and registers the count, so the code of the rail sampled at one evaluating
edge is launched on the second CLKD edge after it. A receiver captures CODE on the next
rising edge of CLKD. RSTN clears both registers at once.

After power-up the ladder taps and VDIV charge through their resistors into their MIMs,
and until they settle CODE reads too high, up to 7. Each tap sits behind fourteen
divider units of about 3.0 kΩ (42.5 kΩ) and carries seven 1 pF MIM units and about
0.2 pF of gates and wire; VDIV sees the divider's 6.1 kΩ Thevenin resistance and 49 pF
of MIM with 1.4 pF of gates. Both make a time constant of about 0.3 µs at tt. The kit's
high resistance and capacitance at 100 C make it 0.41 µs, and its low ones at -20 C
0.23 µs. About eight time constants bring a 0.9 V tap within 0.5 mV, 3.3 µs at the slow
end. In a power-up run of the whole front end, which is not one of the project's
benches, RSTN released right after power-up gave a CODE of 7 at a mid-bin rail. RSTN
should therefore be held low until CLKIN runs and for at least 4 µs after VDDA, VCORE
and the references are up, and released between CLKD edges; the first two codes after
release are then 0. The 4 µs come from the design values above, not from a run: every
bench of the project starts from a DC operating point, and the wait was not
characterised.

Electrical characteristics
--------------------------

The figures below come from ``make test`` (the CI run of this version), on transistors,
with the comparator and the CLKBIAS generator as extracted layouts (capacitance only) in
all seven places and the divider, ladder, clock generator and latches as schematics with
estimated wire loads. Min and max are over the corners tt (1.80 V, 27 C), ss_cold (1.62
V, -20 C), ss_hot (1.62 V, 100 C) and ff_cold (1.98 V, -20 C), and over the common modes
0.75, 0.825 and 0.90 V or the taps 1, 4 and 7 where the row has them.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Comparator delay at 1 mV (ns)
     - 0.54
     - 0.82
     - 1.46
     - 1.5
     - extracted, ``comparator_delay``
   * - Kickback at the worst tap, 10 mV input (mV)
     - 4.10
     - 4.30
     - 6.37
     - 10
     - extracted, ``kickback``
   * - Kickback at VDIV, 10 mV input (mV)
     - 1.16
     - 4.43
     - 6.79
     - 10
     - extracted, ``kickback``
   * - Input-referred noise (mV rms)
     - 0.17
     - 0.22
     - 0.27
     - 1.5
     - .noise estimate on the preamplifiers, ``noise``
   * - Offset sigma at the comparator input (mV)
     - 1.87
     -
     - 3.36
     - 4
     - extracted, 30 samples at tt, 0.90 and 0.75 V
   * - Offset sigma at the comparator input, ff_cold (mV)
     - 1.70
     -
     - 3.80
     - 4
     - extracted, 30 samples at ff_cold, 0.90 and 0.75 V (project row)
   * - Comparator node beyond the rails (V)
     - 0.21
     - 0.30
     - 0.34
     - 0.25
     - extracted, ``comparator_delay``, fnn above VDD (project row); not met
   * - Threshold error, mismatch off (mV of rail)
     - 1.46
     - 1.46
     - 1.54
     - 15
     - extracted, ``ramp``
   * - Code errors on the ramps and the droop record
     -
     - 0
     - 0
     - 0
     - extracted, ``ramp`` and ``droop``
   * - Divider settling after a 200 mV step (ns)
     - 1.23
     - 1.30
     - 1.41
     - 4
     - ``divider_step``, first sample within 5 mV of rail
   * - Power at 250 MS/s (mW)
     -
     - 3.81
     -
     - 3.5
     - extracted, ``droop`` at tt, with the routed encoder on transistors (0.18 mW); not met
   * - Model against transistors, worst threshold (mV of rail)
     -
     - 1.43
     -
     - 5 (tt)
     - model from block runs against a front-end search, ``model`` at tt
   * - Model against ideal, worst threshold (mV of rail)
     - 0.68
     - 0.68
     - 2.51
     - 15
     - model, ``model_blocks`` at every corner
   * - Code-error rate at the bin centres, over parts
     - 0
     - 4.0e-4
     - 1.1e-3
     -
     - model, noise and the Pelgrom offset spread of the input pairs, ``model_blocks``
   * - Encoder setup slack, slow and fast Liberty, 5% derate (ns)
     - 0.114
     -
     -
     - 0
     - routed encoder, ``encoder_flow``
   * - Encoder hold slack (ns)
     - 0.224
     -
     -
     - 0
     - routed encoder, ``encoder_flow``
   * - THERM setup before CLKD (ns)
     - 0.88
     -
     -
     -
     - extracted, ``ramp`` of the third drawing's CI run (1 mV through 16 mV windows),
       ss_cold; the present 217-conversion ramps read 1.01 ns
   * - THERM hold after CLKD on the slow ramps (ns)
     - 2.05
     -
     -
     -
     - extracted, ``ramp`` of the third drawing's CI run (1 mV through 16 mV windows),
       ff_cold; the present ramps read 2.07 ns. Large rail steps decide sooner and make
       THERM change earlier

Not met
-------

Two rows stand in the pending list of the sign-off. The power at tt is 3.81 mW against
3.5 mW, with the encoder's 0.18 mW. The 24 kΩ divider and the narrow latch precharge took
0.11 mW and 0.09 mW off, and the dummies that keep rpp and rpn near VSS took part of it
back (design notes, Charge budget a cycle). The project row on the comparator's nodes
is missed by fnn, which rises up to 0.34 V above VDD at ff_cold (1.98 V) at every
evaluating edge, while every other node stays within 0.21 V of its rail. The 1.8 V
devices then see up to 2.31 V gate to drain for about 130 ps a cycle (design notes,
Drains beyond the rails). Outside CI, the CLK and CLKB edges cross up to 74 ps apart at
the fs, 1.62 V and 100 C crossing, and the CLKBIAS levels leave their bounds by up to
0.004 VDD at three crossings (design notes, Crossings).

Plots
-----

The plots are made by ``python3 -m kradroop.plots build/signoff/kradroop/spec
doc/plots`` from the folder of a ``signoff run`` of this version, and the layouts by
``make layout-plots``. The model's code-error rate uses the parameters that its bench
found at tt. With noise alone it is the rate of one part, and with the offset spread it
is the rate over parts, which the model's Pelgrom estimate of the input pairs makes
optimistic (it leaves out the stages behind the pairs).

.. image:: plots/codes.png

.. image:: plots/thresholds.png

.. image:: plots/kickback.png

.. image:: plots/delay.png

.. image:: plots/offset.png

.. image:: plots/model.png

.. image:: plots/kd_comparator_layout.png

.. image:: plots/kd_clkbias_layout.png
