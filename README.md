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
sky130_fd_sc_hd. This release is a first complete circuit at schematic level.
No block is drawn yet.

![Block diagram](doc/block_diagram.png)

## 1. Results

The converter is not signed off. The figures below come from one whole
`signoff run signoff/cdc.toml` on a clean clone (2026-12-20), on the
schematic, with KLU and the logic in its mixed view (section 3). It ended
SIGNOFF FAIL only because two rows of `signoff/pending` had nothing failing
under them (function_tt and the noise stretch row), which have since been
removed. Every other row that is not met, or has no figure, is listed in
`signoff/pending` with its reason.

| Row | Figure | Limit | Bench, corner | Status |
|---|---|---|---|---|
| power | 423.1 uW, logic core excluded | 750 uW | cdc_tt, tt | met |
| power_stretch | 423.1 uW | 400 uW | cdc_tt, tt | stretch, missed |
| function_tt | 0.0201 (0.540 against 0.520) | 0.03 | cdc_tt, tt | met |
| function | 0.0237, 0.303, 0.0115 | 0.03 | modulator, tt, ss_cold, ff_hot | not met at ss_cold |
| int1_gain | 65.6 dB, 75.9 dB, 74.4 dB | 66 dB | int1_gain, tt, ss_cold, ff_hot | not met at tt |
| int1_gain_mismatch | 67.2 dB (worst of 10) | 66 dB | int1_gain, ss_cold | met |
| int1_stability | 0.31 %, 0.78 %, 0.96 % | 10 % | int1_step, tt, ss_cold, ff_hot | met |
| int2_stability | 0.04 %, 0.31 %, 0.10 % | 10 % | int2_step, tt, ss_cold, ff_hot | met |
| quantizer | 1.28 ns | 100 ns | quantizer, ss_cold | met |
| quantizer_mismatch | 1.34 ns (worst of 10) | 100 ns | quantizer, ss_cold | met |
| bias_startup | 0.16 to 0.36 us | 50 us | bias_startup, tt, ss_cold, ff_hot | met |
| bias_startup_mismatch | 0.45 us (worst of 10) | 50 us | bias_startup, ss_cold | met |
| agreement, noise, rejection, trim | | | model | not built |
| logic_bench | 0 failed checks | 0 | logic_tb, no corners | met, single `signoff sim` run |
| logic_reset | 0 unknown outputs | 0 | logic_tb, no corners | met, single `signoff sim` run |
| flow rows | | | logic flow | not built |

The planted fault (bias start-up device on the wrong gate line) failed
bias_startup as intended. The logic rows come from a later single
`signoff sim signoff/cdc.toml logic_tb` run, and the planted logic fault
(search_keeps_32, a bit kept at a count of exactly 32) made that bench
report 6 failed checks when run by hand on a patched copy. The fault check
of a whole `signoff run` has not been run on it. power_uw leaves out the logic core, whose supply
current the phases bench prints (2.64 uA, or 4.8 uW, at tt in kit cells,
from a single-bench run). The phase generator gives non-overlap gaps of at
least 119.8 ns and a delayed-phase lag of at least 3.8 ns (phases, ss_cold,
kit cells, an earlier single-bench run); sign-off does not run phases,
because no row reads it.

## 2. Operation

The electrodes E1 and E2 are driven in anti-phase in phase 1 and joined to the
first integrator's summing nodes in phase 2. A 5-bit trim DAC of 0.2 pF units
above a fixed C0 cancels the baseline, and a bipolar 2 pF feedback DAC closes
the loop. The mean of the bitstream is

    mean(BS) = 1/2 + (Cx' - Ct) / (2 Cfb),   Ct = C0 + n Cu,   n = 0 ... 31

where Cx' is the series capacitance of the electrodes plus half the pad
capacitance of one electrode. Every 50 samples the chopper inverts the
excitation and the DAC polarity and exchanges the two integrating capacitors,
which moves offset, 1/f noise and electrode-pair interference out of band.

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

RST_N passes a two-stage synchroniser. The sequencer then runs 16 warm-up
samples with both integrators reset in every phase 1, so that the
common-mode loops settle, and starts the first conversion. With RST_N
released between CLK edges, sample 0 starts 16.25 to 16.5 us later.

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
the sky130_fd_sc_hd Liberty, Icarus Verilog, Python 3 with NumPy and pytest,
and sky130A under `PDK_ROOT`. `signoff` is the project's sign-off. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is listed in `signoff/pending`.

Run the converter at the typical corner and print its figures:

    make sim

Run the unit tests and the whole sign-off, then print the open items:

    make test

The logic testbench (`benches/logic_tb.sv`) runs cdc_logic with the
real-number model at the typical parameters of
`tests/cases/model_typical.txt`, noise off, and counts failed checks and
unknown outputs. It checks the outputs in reset and at every CLK edge, the
phase non-overlap and gap order, the chopper blocks and their CoI2-weighted
sum, one FRAME per conversion, the fixed first bit in every reset sample,
trim loads with READY, nine searches for Ct(n) + 0.3, 0.5 and 0.7 Cu
(n = 4, 15 and 27) with every trial checked against the count of the trial
before, four conversion means within 0.003 of the ideal, and RST_N asserted
in each tick. Run it alone with

    signoff sim signoff/cdc.toml logic_tb

`make` alone synthesises the logic to `build/logic/cdc_logic.spice` in kit
cells and writes its mixed view, `build/logic/cdc_logic_mixed.spice`, which
runs the RTL in Icarus through ngspice's d_cosim (ivlng) and drives every
output through a sky130_fd_sc_hd__buf_2 on transistors. The benches that
hold the whole modulator use the mixed view, because the kit-cell flip-flops
need time steps of about 2 ns (doc/design_notes.rst, 1.6 and 1.9); the
phases bench runs the kit cells with `signoff sim`, because no row reads its
figures and sign-off leaves it out. `make diagram` redraws the
block diagram.

`make model` runs the real-number model with the logic in Icarus at the
typical parameters of `tests/cases/model_typical.txt` and prints its
figures (doc/model.rst). It takes about 130 CPU-seconds, with 200 trim
searches.

## 4. Files

The repository is organised as follows.

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and cdc_core, which only wires them |
| model/ | Real-number model of the analog blocks and its Icarus testbench (doc/model.rst) |
| rtl/ | Phase generator and sequencer, timed models of the kit cells it places, synthesis script, and the writers of its kit-cell netlist and mixed view |
| benches/ | ngspice decks, and Python for the command bench and post-processing |
| cdc/ | Measurement code: records, bitstream mean, CoI2 weights, supply power, integrator gain, model runs and figures |
| tests/ | pytest tests, Icarus testbenches, synthetic records in tests/cases/, planted faults |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Review table, design notes, block diagram |

## 5. Bench times

Each bench's wall time in the sign-off run of section 1, with eight jobs on
eight cores and each modulator job running three ngspice processes, is
listed below.

| Bench | Corners | Wall time |
|---|---|---|
| cdc_tt | tt | 54 min |
| modulator (three runs in parallel) | each corner | 43 to 44 min |
| int1_gain | each corner, 10 samples at ss_cold | about 11 min each |
| int1_step | each corner | about 9 min |
| quantizer | ss_cold, 10 samples | under 10 min each |
| int2_step, bias_startup | each corner | under 2 min |
| logic_tb | none (Icarus) | 9 s, 8.3 CPU-seconds (single run) |

The whole `signoff run` took 55 minutes and `.ci/run` about 57, against the
30 minutes that CI aims at. cdc_tt and the nine modulator runs set the
length.
