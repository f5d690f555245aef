# CDC: Capacitance-to-Digital Converter Macro for SKY130

The CDC macro converts the capacitance of a floating-target electrode pair into
a bitstream. It is an incremental second-order feedforward 1-bit sigma-delta
modulator at 1 MHz whose first stage is a chopped differential charge
integrator. Each conversion lasts 1000 samples (1 ms), and a second-order
cascade of integrators (CoI2) outside the macro decimates the bitstream. The
target span is 2 pF about a trimmed baseline of 0 to 6 pF, with at most
100 aF rms of noise.

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po of sky130A, with a phase generator and sequencer synthesised to
sky130_fd_sc_hd. The first integrator (int1) is drawn in Magic and signed off
extracted; the other blocks are schematics with estimated wire loads.

![Block diagram](doc/block_diagram.png)

## 1. Results

Both sign-offs end SIGNOFF PASS in one `.ci/run` on a clean clone of commit
dc1460c (2026-12-21), and every figure below comes from that run. Benches
that hold int1 simulate its extracted layout with wiring capacitance (int1
extracted). The other blocks are schematics with estimated wire loads, so
signoff labels the converter's rows as met on the schematic. Mismatch rows
give the worst of ten samples at ss_cold. The model's rows come from the
real-number model with the parameters that its bench measured on the blocks
at the same corner. The datasheet (doc/datasheet.rst) lists the same
figures with their margins.

The locked rows are listed in the following table, with their figures at
each corner.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| power | at most 750 uW | 591.4 uW | | | cdc_tt | int1 extracted |
| power_stretch | at most 400 uW | 591.4 uW, missed (stretch) | | | cdc_tt | int1 extracted |
| function_tt | at most 0.03 | 0.0015 | | | cdc_tt | int1 extracted |
| function | at most 0.03 | 0.0045 | 0.0050 | 0.0033 | modulator | int1 extracted |
| agreement | at most 0.03 | 0.005 | 0.005 | 0.005 | modulator | model and int1 extracted |
| int1_gain (converter) | at least 66 dB | 90.19 dB | 88.37 dB | 88.49 dB | int1_gain | int1 extracted |
| int1_gain (int1 sign-off) | at least 66 dB | 88.89 dB | 88.16 dB | 88.45 dB | int1_gain | int1 extracted |
| int1_gain_mismatch | at least 66 dB | | 84.55 dB | | int1_gain | int1 extracted |
| quantizer | at most 100 ns | | 1.28 ns | | quantizer | schematic |
| quantizer_mismatch | at most 100 ns | | 1.30 ns | | quantizer | schematic |
| int1_stability | at most 10 % | 0.061 % | 0.0064 % | 0.093 % | int1_step | int1 extracted |
| int2_stability | at most 10 % | 0.299 % | 0.235 % | 0.0001 % | int2_step | schematic |
| bias_startup | at most 50 us | 0.78 us | 1.52 us | 0.47 us | bias_startup | schematic |
| bias_startup_mismatch | at most 50 us | | 1.60 us | | bias_startup | schematic |
| noise | at most 100 aF | 16.8 aF | 16.6 aF | 16.8 aF | model | model, estimate |
| noise_stretch | at most 50 aF | 16.8 aF | 16.6 aF | 16.8 aF | model | model, estimate |
| rejection | at least 90 dB | 143.8 dB | 143.5 dB | 143.6 dB | model | model |
| trim | at least 98 % | 100 % | 100 % | 100 % | model | model with the logic |
| logic_bench | at most 0 | 0 | | | logic_tb | logic and model in Icarus |
| logic_reset | at most 0 | 0 | | | logic_tb | logic in Icarus |
| flow_violations | at most 0 | 0 | | | logic_flow | routed logic |
| flow_slack_slow | at least 0 ns | 0.449 ns | | | logic_flow | routed logic, ss_n40C_1v60 |
| flow_slack_fast | at least 0 ns | 0.126 ns | | | logic_flow | routed logic, ff_n40C_1v95 |

The noise is an estimate, because ngspice has no periodic noise analysis.
The model takes the noise of OTA1 and the phase-2 switches from `.noise` of
the int1 block and adds kT/C of phase 1 as an estimate (doc/model.rst). The
agreement reads 0.005, one bit in 200, at every corner. The slack rows are
hold slack, and setup slack is at least 72.7 ns at both Liberty corners.

The int1 sign-off (`signoff/int1.toml`) runs the same int1_gain deck, but
takes the kit cells that shape its clocks from their extracted views, where
the converter's sign-off takes their schematics. The two readings differ by
1.3 dB at tt. The int1 sign-off also passes DRC (KLayout and Magic), LVS
(77 devices and 15 ports), extraction (6381 fF of wiring) and its planted
layout fault. The converter's sign-off catches its three planted faults: the
bias start-up device on the wrong gate line (bias_startup), the trim search
keeping a bit at a count of exactly 32 (logic_bench), and the Cu/2 search
cell driven by trim bit 0 instead of th (trim, 61 % at tt in a single run
of the patched copy).

Rows of the project's own hold the figures that the review of the first
circuit asked to keep met. They are listed in the next table.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| fe_feedback, DAC charge between b = 1 and b = 0 | at least 99.5 % | 99.998 % | 99.998 % | 99.764 % | fe_charge |
| tap_error, VDD/3 tap at the end of every phase | at most 5 mV | 0.37 mV | 0.21 mV | 0.74 mV | fe_charge |
| ota1_gain, open loop over +-0.42 V output | at least 72 dB | 91.36 dB | 90.83 dB | 89.85 dB | ota1_open |
| int1_reset, largest state to 1 % | at most 184 ns | 29.0 ns | 50.5 ns | 23.7 ns | int1_reset |
| first_bit, runs with a wrong sample-0 bit | at most 0 | 0 | 0 | 0 | modulator |

The crossed corners (ss with low passives, ff at 1.62 V and 105 C, sf and
fs cold) are run outside CI by `make crossed`, and every row that their
benches carry was met there (doc/design_notes.rst, 1.13). Under the tight
solver reference the modulator's mean agreed with the sign-off settings to
four places at tt and ss_cold (1.12). The model's sweep of Cr from -1.2 to
+1.2 pF puts int1's peak at 0.262 V a side at ff_hot (Cr = +1.0 pF),
12 mV beyond the plan's 0.25 V window, which no row bounds. The modulator's
+0.9 pF input at ff_hot meets function on the transistors.

## 2. Operation

The electrodes E1 and E2 are driven in anti-phase in phase 1 and joined to the
first integrator's summing nodes, which sit at VDD/3, in phase 2. A 5-bit trim
DAC of 0.235 pF units above a fixed C0 cancels the baseline, and a feedback
DAC of 2 Cfb per side, moved only when the decision asks for it, closes the
loop. The mean of the bitstream is

    mean(BS) = 1/2 + (Cx' - Ct) / (2 Cfb),   Ct = C0 + Cfb + n Cu,   n = 0 ... 31

where Cx' is the series capacitance of the electrodes plus half the grounded
capacitance of one electrode node (pad and front end), Cfb = 2 pF and
C0 + Cfb = 10 Cu. Every 50 samples the chopper inverts the excitation and the
DAC polarity and exchanges the summing-node ends of the two integrating
capacitors, which moves offset, 1/f noise and electrode-pair interference out
of band.

Between phase 1 and phase 2 the phase generator steps through a sequence,
each step ten delay cells after the one before: the DAC top plates leave the
VDD/3 tap, the excitation opens, each electrode is joined to its own DAC top
plates (the island), the DAC bottom plates move, and phase 2 joins the island
to the summing node, which then receives only the residual and feedback
charge.

The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 4 MHz clock, four ticks a sample |
| RST_N | input | Asynchronous reset, low active |
| CAL | input | A rising edge starts the trim search |
| TRIM_IN[4:0], TRIM_LD | input | Trim code, taken while TRIM_LD is high and no search runs |
| E1, E2 | analog | Electrode pads |
| BS | output | Bitstream, read on the rising CLK edge that starts tick 3 |
| FRAME | output | High with the bit of the first sample of each conversion |
| TRIM[4:0] | output | Trim code in use, the trial code during the search |
| READY | output | High while the conversions run with one trim code |

RST_N passes a two-stage synchroniser. While it is low both phases are held
low. The sequencer then runs 16 warm-up samples with both integrators reset
in every phase 1, so that the common-mode loops settle, and starts the first
conversion. With RST_N released between CLK edges, sample 0 starts 16.25 to
16.5 us later. Sample 0 is reset in its phase 1, so its latch would decide on
a reset state; the logic feeds back and reports a fixed 0 instead.

A tester reads BS on the CLK edge that starts tick 3 of each sample, and
starts a conversion at the first such edge with FRAME high. A conversion is
valid when READY stays high from its FRAME to the next. READY falls when
TRIM_LD changes the code outside sample 0, and rises again with FRAME in
the next sample 0.

### 2.1 Trim search

A rising edge of CAL starts the trim search, which finds the code that leaves
the residual baseline Cx' - Ct within half a unit of zero. CAL passes a
two-stage synchroniser, and READY falls on the third rising CLK edge after
CAL rises. The search starts at the next sample boundary, or at the end of
the warm-up, and switches the Cu/2 cell out (th low). It then tries each trim
bit from the MSB. A trial sets the bit, resets both integrators in phase 1 of
its first sample and counts the ones of BS over 64 samples, and the bit is
kept when the count exceeds 32. Each trial's chopper blocks are 16, 32 and
16 samples long, so the OTA1 offset cancels from the count. After the fifth
trial (320 samples in all) the Cu/2 cell is switched back in, TRIM holds the
result, and a conversion starts with sample 0. READY rises with FRAME in
that sample, a tick after TRIM has taken the result.

One count of a trial is 2 Cfb/64, about 0.27 Cu, and a count of exactly 32
covers residuals within about 0.15 Cu of a code boundary. Because such a
count drops the bit, the residual Cx' - Ct after the search lies between
about -0.33 Cu and +0.67 Cu (noise-free model at typical parameters), and
a baseline 0.3 Cu above Ct(n) ends on code n and one 0.7 Cu above it on
n + 1.

During the search FRAME stays low, BS carries the decisions of the trials and
TRIM shows the code under trial. Commands that meet a search are handled as
listed below.

| Event | Response |
|---|---|
| CAL rises during a search | The search restarts from the MSB at the next sample boundary |
| TRIM_LD high during a search | Ignored. A TRIM_LD still high after the search loads TRIM_IN over the result |
| RST_N low during a search | The search stops, TRIM returns to 16 and the Cu/2 cell is in |
| CAL high while RST_N is released | No search until CAL has been low |

## 3. Use

The project needs the `signoff` command of this machine, ngspice 45, Yosys with
the sky130_fd_sc_hd Liberty, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), Python 3
with NumPy and pytest, and sky130A under `PDK_ROOT`. The datasheet's curves
also need matplotlib, outside CI. `signoff` is the
project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Run the converter at the typical corner and print its figures:

    make sim

Run the unit tests and the whole sign-off of both configurations, then print
the open items:

    make test

The real-number model (`model/`, doc/model.rst) runs in Icarus beside the
unchanged logic, with parameters that the `model` bench measures on the
blocks at each corner. `make model` runs it at the typical parameters of
`tests/cases/model_typical.txt`. The logic testbench (`benches/logic_tb.sv`)
runs cdc_logic with the model and counts failed checks and unknown
outputs, and `flow/logic_flow.py` takes the logic through the stock
OpenROAD flow on sky130hd. The datasheet is doc/datasheet.rst.

`make` alone synthesises the logic to `build/logic/cdc_logic.spice` in kit
cells, writes its mixed view `build/logic/cdc_logic_mixed.spice`, which runs
the RTL in Icarus through ngspice's d_cosim and drives every output through a
sky130_fd_sc_hd__buf_2 on transistors, and draws int1 into
`build/layout/int1.gds`. The whole-converter benches use the mixed view,
because the kit-cell flip-flops need time steps of 0.2 to 2 ns
(doc/design_notes.rst, 1.6 and 1.9). The targets below run outside CI. The
crossed-corner and solver runs record their results in the design notes.

| Target | What it runs |
|---|---|
| `make crossed` | each block's shortest bench at the crossed corners (ss with low passives, ff at 1.62 V and 105 C, sf and fs cold) |
| `make solver` | one modulator input under the sign-off solver settings and a tight reference, at tt and ss_cold |
| `make layout_png`, `make diagram` | the layout picture and the block diagram in doc/ |
| `make datasheet_plots` | the datasheet's curves in doc/, from the model bench's records of the last sign-off run |
| `make model` | the real-number model at typical parameters |

## 4. Files

The repository is organised as follows.

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and cdc_core, which only wires them |
| layout/ | The Magic script that draws int1 |
| model/ | Real-number model of the analog blocks and its Icarus testbench |
| flow/ | OpenROAD flow script and timing constraints of the logic |
| rtl/ | Phase generator, sequencer and trim search, timed models of the kit cells it places, synthesis script, and the writers of its kit-cell netlist and mixed view |
| benches/ | ngspice decks, and Python for the command benches and post-processing |
| cdc/ | Measurement code: records, bitstream mean, CoI2 weights, supply power, integrator gain, transfer function |
| scripts/ | Block diagram, layout picture, datasheet curves, crossed corners, solver check |
| tests/ | pytest tests, Icarus bench, synthetic records in tests/cases/, planted faults |
| signoff/ | Sign-off configurations, the locked limits and the open items |
| doc/ | Datasheet, model description, review table, design notes, pictures |

## 5. Layout

int1 is drawn by `layout/int1.tcl` from the kit's Magic device generators in
two transistor rows with a routing channel between them, beside a ring of
Cint units. The input pair is common-centroid (ABBA), and Cint_a and Cint_b
are interdigitated in four columns of two units ringed by 16 dummy units.
The drawn block measures 143,955 um2 (int1 sign-off, `int1.area_um2`).

![int1 layout](doc/int1_layout.png)

## 6. Bench Times

The whole of `.ci/run` on a clean clone of commit dc1460c took 51.9 minutes
of wall time and 253 CPU-minutes (user and system time of every process,
from `/usr/bin/time`), on six cores while a second CI run used the other
two. The same run on a clean clone of commit f8ca955, before the model,
the trim search, the logic bench and the flow, took 35.6 minutes and 198
CPU-minutes on eight cores shared with two other simulations, and 111.9
minutes and 218 CPU-minutes on two cores (`taskset`, so `nproc` gave 2).
The benches added since cost about 35 CPU-minutes alone, so a two-core
machine is expected to need about 125 minutes, over the 120 minutes that CI
may take. This stands in `signoff/pending`.

Each bench of commit f8ca955 was run alone with `signoff sim` on six cores,
at the corners and mismatch samples of its rows, while other jobs used the
other two. The benches added since were timed in the CI run of dc1460c,
from the CPU seconds that they print. Each time is listed in the following
table, with the CPU-minutes of all its runs and its time-out (`minutes`,
for each run).

| Bench | Runs | Wall (min) | CPU (min) | Time-out (min) |
|---|---|---|---|---|
| bias_startup | 13 | 0.3 | 0.9 | 30 |
| fe_charge | 3 | 0.8 | 2.0 | 30 |
| ota1_open | 3 | 0.9 | 2.5 | 30 |
| int1_reset | 3 | 0.5 | 1.1 | 30 |
| int1_step | 3 | 1.1 | 2.8 | 30 |
| int1_gain | 13 | 1.6 | 6.3 | 30 |
| int2_step | 3 | 0.4 | 1.0 | 20 |
| quantizer | 11 | 2.7 | 13.6 | 40 |
| cdc_tt | 1 | 18.2 | 17.7 | 60 |
| modulator | 3 (9 ngspice runs) | 33.0 | 151.6 | 120 |
| model | 3 | about 4 each | 11.6 | 30 |
| logic_tb | 1 | 0.14 | 0.14 | 2 |
| logic_flow | 1 | 2.5 | 2.3 | 15 |

The modulator's three ngspice runs at each corner run in parallel, so its
three corners put nine runs on six cores, and its CPU time grew under that
load from about 10 CPU-minutes a run alone (design notes, 1.14) to about
17. Since dc1460c it also measures the model's parameters at its corner
and runs the model at its three inputs, about 1.3 CPU-minutes a corner.
The fault check of the converter took 7.3 minutes, most of it in the
model bench, which the trim fault reruns at every corner. The phases and
tap_step benches carry no row of the sign-off and run only under
`make crossed`.
