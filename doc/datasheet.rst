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
     - the monitored rail, 1.45 to 1.85 V; the divider draws about 0.14 mA from it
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
not have to absorb it. VCORE is taken through the divider's 12 kΩ and its MIM, and the
benches drive it through 0.5 Ω on 1 ns edges.

CLKIN drives the clock generator, which makes CLK and CLKB for the comparators and CLKD,
CLKB delayed so that it rises about 2.8 ns after the evaluating edge of CLK at tt (2.59
to 3.13 ns over the corners). The comparators evaluate while CLK is high. The encoder
registers THERM on the rising edge of CLKD, corrects a single bubble by a three-bit
majority, and registers the count, so the code of the rail sampled at one evaluating
edge is launched on the second CLKD edge after it. A receiver captures CODE on the next
rising edge of CLKD. RSTN clears both registers at once. It should be held low until
CLKIN runs and released between CLKD edges; the first two codes after release are 0.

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
     - 0.55
     - 0.84
     - 1.48
     - 1.5
     - extracted, ``comparator_delay``
   * - Kickback at the worst tap, 10 mV input (mV)
     - 3.89
     - 4.18
     - 6.42
     - 10
     - extracted, ``kickback``
   * - Kickback at VDIV, 10 mV input (mV)
     - 1.26
     - 4.28
     - 6.82
     - 10
     - extracted, ``kickback``
   * - Input-referred noise (mV rms)
     - 0.17
     - 0.22
     - 0.27
     - 1.5
     - .noise estimate on the preamplifiers, ``noise``
   * - Offset sigma at the comparator input (mV)
     - 2.20
     -
     - 3.62
     - 4
     - extracted, 30 samples at tt, 0.90 and 0.75 V (3.50 mV on the schematic)
   * - Threshold error, mismatch off (mV of rail)
     - 1.44
     - 1.44
     - 1.47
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
     - 3.87
     -
     - 3.5
     - extracted, ``droop`` at tt, with the routed encoder on transistors (0.18 mW); not met
   * - Model against transistors, worst threshold (mV of rail)
     -
     - 0.53
     -
     - 5 (tt)
     - model from block runs against a front-end search, ``model`` at tt
   * - Model against ideal, worst threshold (mV of rail)
     - 0.88
     - 0.88
     - 1.80
     - 15
     - model, ``model_blocks`` at every corner
   * - Code-error rate at the bin centres, over parts
     - 0
     - 3.2e-4
     - 9.5e-4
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
     - 0.85
     -
     -
     -
     - extracted, ``ramp``, ss_cold
   * - THERM hold after CLKD (ns)
     - 2.09
     -
     -
     -
     - extracted, ``ramp``, ff_cold

Not met
-------

One row of the specification is not met by the drawn comparator, and stands in the
pending list of the sign-off: the power at tt is 3.87 mW against 3.5 mW, with the
encoder's 0.18 mW (3.13 mW with the comparator's schematic). The comparator's second
floorplan took it from 3.77 to 3.545 mW, and the low-threshold devices after each
preamplifier, which bring the delay from 1.73 to 1.48 ns at ss_cold and the offset
sigma from 4.33 to 3.62 mV, added about 0.3 mW of reset current. The design notes
(Low-threshold second stages) give what was tried against it.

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
