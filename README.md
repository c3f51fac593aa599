# Kradroop

Kradroop is a 3-bit, 250 MS/s flash supply-droop monitor in SKY130. It sits beside a
processor core, digitises the core rail (VCORE) from 1.45 to 1.85 V in 50 mV bins, and
hands the power controller a registered 3-bit code every 4 ns. The analog blocks run
from VDDA (1.62 to 1.98 V), and so does the encoder. The clock and the two ladder
references (0.725 and 0.925 V) come from outside.

```
 VCORE ─► kd_divider ─► VDIV ─┬──────────────► kd_comparator ×7 ─► kd_outlatch ×7 ─► THERM[7:1] ─► kd_encoder ─► CODE[2:0]
                              │                   ▲  ▲  ▲  ▲                                          ▲
 VREFH ─► kd_ladder ─► TAP[7:1] ──────────────────┘  │  │  │                                          │
 VREFL ─┘                                            │  │  │                                          │
 CLKIN ─► kd_clkgen ─► CLK, CLKB ────────────────────┴──┘  │                                          │
                 └───► CLKD (delayed CLKB) ─────────────────┼──────────────────────────────────────────┴─► CLKD
                 CLK, CLKB ─► kd_clkbias ─► CLKBIAS ────────┘
```

A compensated res_high_po divider halves the rail. Seven four-stage dynamic comparators
compare it with the taps of a res_high_po ladder, so comparator k trips at
0.725 + 0.025 k V on VDIV, which is 1.50, 1.55 ... 1.80 V on the rail. Each comparator
has an NMOS and an LVT PMOS input pair that both conduct while it evaluates, so their
gate-charge kicks cancel at VDIV and at the tap. The PMOS pair's discharge devices take
CLKBIAS, an attenuated clock that sits near 0.56 VDD in reset and 0.44 VDD in
evaluation. A NAND latch holds each decision through reset, and the encoder registers
the thermometer on CLKD, corrects single bubbles by a three-bit majority and registers
the count.

## Results

Every figure below comes from `make test` on a fresh clone, on transistors. The
comparator and the CLKBIAS generator are drawn, and every converter bench simulates
their extracted layouts (capacitance only) in all seven places. The divider, ladder,
clock generator and latches are schematics with estimated wire loads. Comparator rows
give the worst over the common modes (0.75, 0.825 and 0.90 V) or taps (1, 4 and 7) at
each corner. Offset is the sigma of 30 fixed-seed mismatch samples, each trip point found
by a binary search of the rail to 0.25 mV. Noise is a .noise
estimate of both preamplifiers at their integration-phase bias, weighted over the
integration time. It leaves out the latch and the inverters. The model rows compare the
Python model, which its bench parameterises from block runs at each corner, with the
ideal thresholds at every corner and with a search of the front end on transistors at
tt. The encoder rows come from Icarus and from the stock OpenROAD flow. The rows
overshoot and offset at ff_cold are the project's own, beside the specification's.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| delay, 1 mV (ns) | 1.5 | 0.821 | 1.459 (1.199 at 0.825 V, 1.173 at 0.90 V) | 1.214 | 0.551 | met; 1.0 ns stretch missed |
| recovery after 150 mV of the other sign (wrong decisions) | 0 | 0 | 0 | 0 | 0 | met |
| kickback at the worst tap (mV) | 10 | 4.30 | 5.82 | 5.30 | 6.37 | met; 5 mV stretch missed |
| kickback at VDIV (mV) | 10 | 4.43 | 5.90 | 5.36 | 6.79 | met; 5 mV stretch missed |
| noise (mV rms) | 1.5 | 0.222 | 0.219 | 0.271 | 0.195 | met |
| offset sigma (mV) | 4 | 3.36 at 0.75 V, 1.87 at 0.90 V | | | | met |
| offset sigma at ff_cold, project row (mV) | 4 | | | | 3.80 at 0.75 V, 1.70 at 0.90 V | met |
| node excursion beyond the rails, project row (V) | 0.25 | 0.299 | 0.248 | 0.259 | 0.338 | missed (fnn above VDD); stands in `signoff/pending` |
| threshold error, mismatch off (mV of rail) | 15 | 1.46 | 1.47 | 1.47 | 1.54 | met |
| code errors on the rail ramps | 0 | 0 | 0 | 0 | 0 | met |
| code errors on the 250 MS/s droop record | 0 | 0 | | | | met |
| power at 250 MS/s (mW) | 3.5 | 3.81 | | | | missed; the routed encoder on transistors draws 0.18 mW of it |
| divider settling after a rail step (ns) | 4 | 1.30 | 1.40 | 1.41 | 1.23 | met (the first sample after the step) |
| model against transistors, mismatch off (mV of rail) | 5 | 1.43 | | | | met (row at tt) |
| model thresholds against ideal (mV of rail) | 15 | 0.68 | 1.48 | 1.13 | 2.51 | met |
| encoder bench, failed checks of 1067 (RTL in Icarus) | 0 | 0 | | | | met |
| encoder reset test, unknown CODE bits | 0 | 0 | | | | met |
| encoder routing violations (stock OpenROAD flow) | 0 | 0 | | | | met |
| encoder setup and hold slack, slow and fast Liberty, 5% derate (ns) | 0 | 0.114 and 0.224 | | | | met |

The drawn comparator is its third drawing (design notes, Third drawing): the second
floorplan with the latch's discharge stacks reordered, NMOS dummies on the PMOS
preamplifier's drains filled by a local inverter of CLKB (design notes, Drains beyond
the rails), the latch precharge at the least width and the latch and PMOS-path inverter
devices as tall as the rows allow (design notes, Offset spread at ff_cold). fnp and fnn
still rise above VDD by up to 0.34 V at ff_cold, because the NMOS pair's channel charge
reaches them as its tail falls, and the overshoot row stands in `signoff/pending` with
the power row. The comparator's schematic was not run on this version.
The CLKBIAS generator passes its own configuration (`signoff/kd_clkbias.toml`) at every
corner, and so does the comparator's (`signoff/kd_comparator.toml`): DRC, LVS, its
planted layout fault and its delay row (1.198 ns at ss_cold and 0.825 V).

The droop record (`benches/droop.sp`, 69 conversions) holds 200 mV droops on 1 ns edges,
single 50 mV steps through every bin, and the rail at 1.40 and 1.90 V, where the code
stays at 0 and 7. The ramps (`benches/ramp.sp`, 217 conversions) move the rail by 1 mV a
conversion within 4 mV of each threshold and by 4 mV from there out to 16 mV, up through
all seven and back down, and jump between these windows inside a bin. A threshold crossed
on the 4 mV steps reads at the step farther from ideal, so it never reads nearer than it
is. A threshold that falls outside its window is counted in `thresholds_outside_windows`
and reads at least 25 mV off, so it fails the row. On the longer ramps of the third
drawing's CI run (1 mV steps through 16 mV windows), THERM settled at least 0.88 ns
(ss_cold) before the CLKD edge that captures it and changed at least 2.05 ns (ff_cold)
after the one before. The shorter ramps read 1.01 and 2.07 ns, and the
datasheet keeps the longer ramps' figures. The hold figure holds on slow ramps only,
since large rail steps decide sooner and make THERM change earlier. What is not met is
listed, with its reason, in `signoff/pending`. The
datasheet (`doc/datasheet.rst`) gathers these figures with their plots for a designer
who puts Kradroop beside a core.

## Interface

| Port | Direction | Meaning |
|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V, for the analog blocks and the encoder |
| VCORE | input | the monitored rail, 1.45 to 1.85 V (the divider draws about 0.07 mA) |
| VREFH, VREFL | input | 0.925 and 0.725 V ladder references, each from a few ohms, since the ladder draws 100 µA |
| CLKIN | input | 250 MHz, 50% duty |
| RSTN | input | asynchronous active-low reset of the encoder's two registers. After power-up the ladder taps and VDIV charge through their resistors into their MIMs (a time constant of about 0.3 µs at tt and 0.41 µs at high resistance and capacitance and 100 C, from the design values), and until they settle CODE reads too high, up to 7: in a power-up run outside the project's benches, released right after power-up, CODE read 7 at a mid-bin rail. Hold RSTN low for at least 4 µs after VDDA, VCORE and the references are up, and release it between rising CLKD edges. CODE then reads 0 after the first edge and shows the rail sampled on that edge after the second (datasheet, References and clock) |
| CODE[2:0] | output | number of taps below VDIV, 0 to 7 |
| CLKD | output | capture clock for CODE |

CODE is launched by the rising edge of CLKD, which comes about 2.8 ns after the
evaluating edge of CLK at tt. The code of the rail sampled at one evaluating edge is
launched on the second CLKD edge after it, so a receiver that captures CODE on the
rising edge of CLKD sees it one CLKD period later again. A rail below 1.50 V reads 0 and
a rail above 1.80 V reads 7.

## Building and testing

The project needs signoff, the sign-off command installed on this machine, and the
tools of its image: ngspice, xschem, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD
with its flow scripts in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`. The Python
packages (numpy, scipy, pytest, matplotlib) are installed by `make` when missing. Only a run that ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

```
make          # builds everything, then runs the whole converter at tt on its droop record and its ramps
make test     # installs the Python packages, builds, runs pytest and signoff run on each configuration
```

`make` prints the codes of the droop record next to the ideal ones, then the thresholds
of the rising and falling ramps. `make test` is what CI runs (`.ci/run`) and ends by
printing `signoff/pending`. Both start from a fresh clone. `make layout-plots` draws
the layout pictures in doc/plots, `make review` builds the comparator variants that the
review benches `tail_kickback` and `kick_charge` need, and `make mismatch` runs the
model's bench at tt and draws 100,000 parts from its parameters (threshold spread, DNL
and INL) into build/mismatch. The datasheet is doc/datasheet.rst, and its plots are made
from a run's folder by `python3 -m kradroop.plots build/signoff/kradroop/spec doc/plots`.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells. `cells/type_support_sheets.py` types out the divider and ladder, and the other sheets are entered by hand |
| spice/ | `kd_frontend`, the hand-written level above the cells, and the encoder's d_cosim wrapper |
| rtl/ | `kd_encoder.sv` and its build for d_cosim |
| flow/ | the encoder's settings, constraints and script for the stock OpenROAD flow (sky130hd), and the script that times the routed encoder at the slow and fast corners |
| benches/ | ngspice decks that signoff runs, and the encoder's SystemVerilog testbenches |
| kradroop/ | Python: waveform reading, converter figures, rail patterns, the encoder's bench driver, flow reports and cell netlist, and the datasheet plots |
| layout/ | one Magic Tcl script for each drawn cell (`kd_comparator`, `kd_clkbias`), the drawing procedures they share, and the layout plot script |
| signoff/ | `kradroop.toml` (the converter, with the locked limits), `kd_comparator.toml` and `kd_clkbias.toml` (the drawn cells, kind analog) and the pending list |
| doc/ | design review, design notes and layout plots |
| tests/ | pytest, written inputs in tests/cases and the planted faults in tests/faults |
