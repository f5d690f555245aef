.. ============================================================================
.. design_notes.rst  design failures met on the way, with cause and fix
.. ============================================================================

=================
CDC Design Notes
=================

Each entry gives a failure that a simulation or a test showed, its cause and
its fix. Runs named here are the ones that showed the failure, not sign-off
runs.

1. Converter
============

1.1 Reference taps dragged by the integrator reset
---------------------------------------------------

In the first whole-circuit run the reset switches tied int1's outputs to
vcm3 for the whole time RST_N was low. The phases stood still, so neither
common-mode feedback refreshed, and OTA1 drove about 30 uA into the tap. vcm3
rose from 0.60 to 0.98 V and vcm to 1.27 V, and the first conversion started
with the output common mode near 1 V. The output chopper's nMOS switches are
then off and the loop opens.

The integrator reset now shorts y1a to y1b (and y2a to y2b) instead of tying
them to vcm3, so no output current reaches the ladder. While RST_N is low the
reset is not asserted. After its release the sequencer runs 16 warm-up samples
with the phases running and the integrators reset in every phase 1, so both
common-mode loops settle before sample 0.

1.2 DAC bottom plates moving under floating top plates
------------------------------------------------------

The first plate drive followed ph2d, so the plates returned to their phase-1
level when ph2d fell. At that moment ph2 had opened and ph1 had not closed, so
the top plates floated, and with b = 1 the A-side tops were pushed to about
2.6 V. Their pMOS switch and junctions conducted, and each such sample lost
0.08 V of int1 output in the hold phase. The plates then moved only on ph1d
edges, and now on pl (1.11): to the phase-2 level after the island has
closed, back after ph1 has put the tops on the tap. A trim code loaded by
TRIM_LD reaches the plates in phase 1 for the same reason.

1.3 Electrode and trim charges reaching the summing node apart
--------------------------------------------------------------

The electrodes and the trim DAC each move up to 15 pC per side, in opposite
directions. Connected to the summing node by separate switches, the DAC charge
arrived about 1.5 ns before the electrode charge, sa fell to 0.22 V and the
OTA1 gate behind the level-shift capacitor to -1.03 V. The gate refresh switch
and its junction conducted, and the level-shift charge drifted by 30 mV a
sample until the summing nodes stood 0.2 V apart. Each electrode is now joined
to its own DAC top plates (the island) from ph1d falling to ph1 rising, while
the plates move with a 10 to 20 ns time constant. The two charges cancel on
the island, and ph2 then connects only their difference (at most 5 pC) to the
summing node.

1.4 Phases and simulation time
------------------------------

The first phase generator made its non-overlap from a 48-cell delay chain.
Its ripple, with about 2,000 logic transistors, made a whole-circuit transient
cost 80 CPU-seconds per microsecond. Phase 1 now runs from tick 0.5 to tick 2
and phase 2 from tick 2.5 to tick 4, using the CLK falling edge, so the
non-overlap gaps are 120 ns at every corner and only an 8-cell lag orders each
phase and its delayed copy. Each phase lasts 375 ns instead of 480 ns.

1.5 Logic misread by coarse time steps
--------------------------------------

With ngspice's default charge tolerance and a maximum step of 25 to 50 ns, the
logic skipped ticks: the first FRAME came three samples late, or a sample
lasted 750 ns. Device bypass made it worse, with FRAME never reaching a valid
level. The few-fF nodes of the flip-flops need chgtol = 1e-15 and a maximum
step of 10 to 20 ns, without bypass. Every deck that holds cdc_logic or the
latch uses these options. ngspice's default maximum step also equals the print step,
so every transient sets its own.

1.6 Flip-flop upsets in long runs
---------------------------------

Whole-circuit runs with the logic in kit cells and a 20 ns maximum step lost
or gained ticks: READY fell in the middle of a CLK half-period, or the Johnson
tick counter went from 10 to 01, so a sample lasted three ticks. An int1_step
deck cut to 13 us first pointed at ngspice's KLU solver, because the default
sparse solver ran that deck clean. Later 24 us runs of cdc_tt at tt showed the
same fault with the sparse solver (a tick lost between 10 and 11.7 us), with
KLU at trtol 7 and 40, with Gear integration, with 200 pF of supply
decoupling and with an ideal supply. The logic alone, with no analog block
and KLU at a 20 ns maximum step, skipped ticks too, while the phases bench
(logic alone, 2 ns maximum step) runs clean. The kit-cell flip-flops need
steps of about 2 ns, so the solver was not the cause.

The logic alone at a 2 ns step already costs about 34 CPU-seconds a
microsecond (phases, 4.6 us in 2.6 minutes), and sign-off holds about
3,300 us of whole-circuit time. The long runs now
use a mixed view of the logic (1.9). The phases bench keeps the kit-cell
netlist, but no row reads it, so sign-off leaves it out and it runs with
``signoff sim`` only.

1.7 First sample set by a removal-time race
--------------------------------------------

The run flag first came from a rising-edge flip-flop and released the
asynchronous resets of the rising-edge counters 0.3 ns after the same CLK
edge. In the Icarus simulation the counters then held for that edge and
sample 0 came 16 samples after the run flag. In one transistor-level run at
tt they took a step on that edge, so sample 0 came one sample early and the
int1 benches, which place their stimuli from the start of sample 0, read the
wrong samples. A run flag that lifts a reset so close to the clock edge
misses the flip-flops' removal time, and the outcome can differ between
corners. The rising-edge flip-flops now take their reset from a copy of the
run flag retimed on the falling edge (``run_late``), and the falling-edge
flip-flops from the run flag itself, so every reset lifts 125 ns from the
next edge of the flip-flops it holds. The benches also release RST_N between
CLK edges, as the synchroniser's first stage would otherwise decide on an
edge.

1.8 Bitstream mean above the ideal
----------------------------------

cdc_tt at tt read a mean of 0.565 over samples 100 to 299 against an ideal
of 0.520 (0.045), both with the logic in kit cells and with the mixed view
at d_cosim's 1 ns output delay, and the modulator bench at tt read +0.024,
+0.011 and +0.029 for its 4, 8 and 16 pF runs. With the view's output
delay at 10 ns (1.9) the sign-off run of 2026-12-20 read 0.540 against
0.520 (0.020) in cdc_tt and at most 0.024 in the modulator at tt, so the
lost output events account for part of the first figure. All means still
sit above the ideal, by about 0.08 pF of input charge in cdc_tt.

A debug copy of int1_gain at tt, saving every time point, resolved the end
of phase 1 to 10 ps. At ph1d falling the excitation switches open, the
island switches close and the bottom plates start to move, all within
about 0.2 ns. The high electrode then rises 17 mV above VDD and the low one
falls to -0.17 V. The excitation switches' channel and overlap charge, and
any overlap of an excitation switch with its island switch, add charge of
the signal's sign to each electrode, which the chopper does not remove. By
a hand estimate the excitation pMOS alone injects about 20 fC a transition.

Delaying the island by about 2.5 ns made things worse. With the tops
floating and only their wiring as load, the plates moved in under 1 ns
and drove the tops to -0.52 V and +2.28 V before the island closed, so the
change was reverted. A cleaner end of phase 1 needs the plates to move
after the island has closed, and the island to close after the excitation
has opened: a third phase from the phase generator, or plate drivers that
wait for the island.

1.9 Logic view in long runs
---------------------------

The benches that hold the whole modulator include
build/logic/cdc_logic_mixed.spice. It runs the RTL (with the timed models
of the kit cells that it places) in Icarus through ngspice's d_cosim, and
every output reaches the analog blocks through a sky130_fd_sc_hd__buf_2 on
transistors, so the switches see kit-cell edges at the corner's supply.
Inputs switch at VDD/2. A 24 us cdc_tt run at tt (KLU, three runs sharing the
machine) then took 146 s, where the kit-cell logic had taken 567 s (KLU, six
runs sharing it), and FRAME rose at 20.02 us as the RTL predicts. ngspice cuts trtol
to 1 when XSPICE devices are present, and the decks set xtrtol = 7.

d_cosim with Icarus stalled at time zero when one output port of the
wrapper carried more than 32 bits (33 stalled, 32 ran), so the generated
wrapper splits the 36 outputs into two ports. The supply power that cdc_tt
reads leaves out the logic core, whose own supply current the phases bench
prints.

With d_cosim's default output delay of 1 ns the view lost output events.
Three of ten int1_gain mismatch samples at ss_cold missed a whole ph1d
pulse, and the view alone, with resistors for drivers, lost one ph1d pulse
in 40 us. At 1 ps it lost none in 400 us, but a sign-off run then stopped
every int1_gain run on time reversals, 0.1 ns did the same in 12 us runs,
and 10 ns gave neither in 12 us runs at tt and ss_cold nor in 400 us of the
view alone (398 pulses of each phase). The view therefore delays every
output by 10 ns behind its RTL event, which shifts all phases, plates,
FRAME and BS alike against CLK. tests/test_mixed_view.py holds a 100 us run
to one ph1d pulse a sample. The cdc_tt, modulator and int1 figures of 1.8
and 3.6 came from the view with the 1 ns delay.

The 4 pF run of the modulator at ss_cold stopped at 148.19 us with "time
reversal in Icarus Shim VPI": ngspice rejected a time point 0.56 ns after
it had already advanced Icarus to it. d_cosim's irreversible flag is on by
default and did not prevent it, and the other runs of that day (about
2,000 us in all) ran through. The fault is ngspice's and repeats for the
same deck; the run reports no value, and its row stays open.

1.10 Modulator at ss_cold
-------------------------

The sign-off run of 2026-12-20 (first circuit) read the modulator at ss_cold
at 0.980, 0.640 and 0.365 for its 16, 8 and 4 pF runs against ideals of
0.677, 0.497 and 0.289, while tt and ff_hot were within 0.024. A debug copy
of int1_gain found the feedback DAC delivering 52 % of 2 Cfb VDD at ss_cold
(88 % at tt). Two faults combined. The DAC top-plate and summing-node
switches sat at VDD/2, where a CMOS switch has almost no conduction at
ss_cold, and the plate drivers (a 0.5/1 um nMOS and a 1.25/1 um pMOS into
about 2 pF) could not finish their swing within the phase.

The summing nodes, the DAC top-plate reference and the int1 reset now sit
on a buffered VDD/3 tap (2.5), the drivers are stronger (2.6), and the
plates move once a sample, after the island has closed (1.11). A single
``signoff sim`` run of the modulator at ss_cold on the schematic then read
0.300, 0.505 and 0.685 against 0.294, 0.499 and 0.674 (0.011), and the
front-end charge bench delivers 99.998 % of 2 Cfb VDD there.

1.11 Gap sequence
-----------------

The gap between phase 1 and phase 2 is now a sequence made by the phase
generator: ph1 falls, ph1d falls, isl joins each electrode to its DAC top
plates, pl moves the plates, and ph2 joins the island to the summing node.
Each step is ten clkdlybuf4s50_1 cells after the one before. The phases
bench (kit cells, single runs) read steps of at least 2.63 ns at ff_hot and
a sequence of 18.6 ns from ph1 to the plates at ss_cold.

Two faults were found in the RTL by the sequence test of
``tests/test_logic.py``. The chopper first moved on the clock edge that
starts phase 1, so xa fell 0.06 ns before ph1 rose. The exchange now
follows the chopper by one lag chain, inside phase 1. The feedback plate,
with b = 0, took the new chopper state at tick 0.5 while pl was still high,
so it moved at the start of phase 1 with the top plates only then
reaching the tap. Both plate muxes now take chop_plate, which holds still
while pl is high, on their phase-2 input. This sequence is the third phase
that 1.8 asked for.

1.12 Solver settings
--------------------

The first circuit's cdc_tt read a mean of 0.575 under chgtol = 1e-12 against
0.540 with the project's settings, because its first decision was taken on
a reset state (review case 18), which the logic now replaces with a fixed
bit. ``make solver`` runs the modulator's 8 pF input under the sign-off
settings (KLU, xtrtol = 7, a 20 ns maximum step) and under a tight
reference (reltol = 1e-4 and chgtol = 1e-15 added, a 10 ns maximum step). Its run of 2026-12-20, with int1 extracted and
before ib1 was trimmed by half a unit (2.6), read 0.5250 and 0.5250 at tt
and 0.5050 and 0.5050 at ss_cold, the same to four places, against the
allowed 0.005. Each tight run took about 65 CPU-minutes against about 10.

1.13 Crossed corners
--------------------

``make crossed`` runs each block's shortest bench at four corners that the
sign-off does not: ss at 1.62 V and -40 C with the passives low (ss_lowrc),
ff at 1.62 V and 105 C with the passives low (ff_lowvdd), and sf and fs at
1.62 V and -40 C with the passives high. Every row that those benches carry
was met at all four in its run of 2026-12-20: bias_startup at most 1.72 us,
fe_feedback at least 99.864 % (ff_lowvdd), tap_error at most 0.92 mV
(sf_cold), int1_reset at most 47.1 ns, int2_stability at most 0.78 %,
quantizer at most 1.28 ns. The tap's DC level is 7.4 mV above VDD/3 at
sf_cold and its step overshoot up to 9.0 % with the plates off (ss_lowrc),
which no row bounds. OTA1's open-loop bench, fed by the bias block, read a gain of at least
85.8 dB (ff_lowvdd), a gm of at least 0.750 mS and a slew current of at
least 35.5 uA a side (sf_cold and fs_cold). The phases bench read steps of
at least 3.75 ns and sequences of 12.4 to 17.4 ns at ss_lowrc and ff_lowvdd
(2026-12-20), and of at least 4.04 ns and 13.3 to 16.5 ns at sf_cold and
fs_cold (2026-12-21).

Three runs failed on the way. The phases bench at ff_lowvdd, with a 2 ns
maximum step, stopped advancing its tick counter in the kit-cell flip-flops
while the supply and the cells' edges ran on, so the bench now takes a
0.2 ns step at every corner. The first OTA1 run fed the amplifier's bias
currents and common-mode levels from ideal sources, which do not follow the
bias block across corners, and it now takes them from the bias block. The
phases runs at sf_cold and fs_cold passed the bench's time-out of 30 minutes
on a loaded machine. The time-out is now 90 minutes, and both runs were
repeated with only the converter's sign-off beside them, where each took
about 40 minutes.

1.14 Cost of the extracted int1
-------------------------------

With int1 extracted the first whole sign-off (.ci/run on a clean clone,
2026-12-21) took 367 CPU-minutes and 58.6 minutes on eight cores shared with
two other simulations, against a budget of 360 and 50, and each modulator
run about 29 CPU-minutes against 10 on the schematic. Magic writes every
finger of a drawn transistor as a device of its own, so int1's devices grew
from 57 multi-finger transistors to 365, all evaluated at every time point.
``make extract`` now writes Magic's netlist with ``signoff extract`` and
merges the parallel fingers into multi-finger devices with their junction
areas and perimeters (scripts/merge_fingers.py). Both configurations
simulate that netlist through their ``extracted`` key, and signoff checks
it against the schematic and its own extraction. int1_gain on it read
88.9 dB at tt against 89.3 dB with the fingers apart, and one modulator run
at tt took 9.5 CPU-minutes (single runs).

1.15 Sign-off time on two cores
-------------------------------

A ``.ci/run`` of commit f8ca955 on two cores (``taskset``, so ``nproc``
gave 2) took 111.9 minutes and 218 CPU-minutes, against 35.6 minutes and
198 CPU-minutes on eight. The modulator's nine runs take more than half of
it. The model bench, its rerun by the trim fault, the parameter runs of
the modulator, the logic bench and the flow added about 35 CPU-minutes
alone, so the sign-off of dc1460c is expected to need about 125 minutes on
two cores, over the 120 minutes that CI may take. It was not run on two
cores. A profile of a short cdc_tt run at tt on the first circuit put
41 % of device evaluation in the 36 buf_2 drivers of the mixed view and
19 % in the front end, so the cut must come from the whole-converter
runs.

2. Blocks
=========

2.1 Bias
--------

The first start-up device sat between the pMOS gate line and the nMOS diode.
At ss_cold the core then settled in a third state at 0.2 uA instead of 7 uA.
The start device now pulls the pMOS gate line low, and a detector that compares
a mirrored unit of core current with a weak pull-up switches it off. The
w = 0.42, l = 20 pMOS bin has a negative Pclm at ss and -40 C, so the pull-up
is four l = 8 devices in series. The ladder current was raised to about 6 uA at
tt after the 21.6 pF of tap decoupling gave a 1.7 us settling time constant.

The buffered VDD/3 tap vr3 cannot use an input pair at VDD/3 at ss_cold,
where a pMOS needs about 1.11 V of source-gate voltage. An nMOS pair
compares the ladder's VDD/2 node with vr3 lifted by a res_high_po divider
to VDD/2. The first version took 700 ns to settle a 1.5 pC step into 30 pF
to 5 mV at ss_cold, because a 0.5 um diode against a 5 um output gave a
mirror ratio of 2.2 instead of 10. Equal 1 um fingers fixed it. At l = 0.15 um the
mirror ratios came out 28 to 81 (13 to 49 uA quiescent), and at 0.5 um a
50 fC step overshot by 17 % at ss_cold. l = 0.3 um with 12 times outputs
gives 3.8 %. The buffer adds 9.0 uA (16.2 uW) at tt.

2.2 Quantizer
-------------

The sum nodes reset to vqt = 2 VDD/3, which is 1.08 V at ss_cold, inside the
dead band of a CMOS switch. The reset switch is a transmission gate whose pMOS
has its own n-well tied to vqt, so it has no body effect. The StrongARM first
used lclk for both its tail and its reset devices, which were partly on
together on the falling edge. Local clocks now turn the tail on after the reset
turns off, and off before the reset turns on.

2.3 int2
--------

The nMOS mirror outputs were first drawn crossed, which would have made the
integrating loop positive. Tracing the signal path before the first run caught
it. OTA2's open-loop gain is about 41 dB, limited by the mirror's output
conductance, so k2 reads 0.294 instead of 0.300. This is accepted for the
second integrator.

2.4 Logic
---------

dlygate4sd3_1 cannot be simulated at ss_cold: ngspice stops on a model check of
its 0.42/0.5 um pMOS. The lag cells are clkdlybuf4s50_1. A binary tick counter
would glitch lclk on the 01 to 10 step, so the tick counter is a 2-bit Johnson
counter. Yosys merged tha with tca while half is held at 1, which a SPICE port
list cannot express, so each such output gets its own buffer.

2.5 Front end
-------------

With the tops on vr3 the excitation charge and the plate returns kick the
tap. Side A's plates rise through pMOS while side B's fall through nMOS,
not in step, and with 4 um pMOS in the final stages vr3 jumped by 160 mV
at ff_hot when the plates returned in phase 1. At 3.2 um it jumps by
21, 79 and 100 mV (ss_cold, tt, ff_hot) for about 30 ns and is back within
5 mV before the phase ends. At 2.5 um ss_cold swung to -44 mV and the
plates took 81 ns to settle. The front-end charge bench reads the tap
within 0.74 mV at the end of every phase.

The feedback plate's charge is 0.24 % low at ff_hot, from leakage of the
off excitation switches onto the island between isl and ph2. That is a
gain error below 0.001 of the mean, and is accepted.

2.6 OTA1 and int1
-----------------

Long cascodes (l = 3 um) over long sinks (l = 6 um) gave about 76 dB, but
the fold-node pole fell to about 50 MHz, mostly from the sinks' gate-drain
capacitance at 0.2 V of drain voltage. Phase 1, where only Cint and a
small summing-node capacitance close the loop, then had about 10 degrees of
phase margin, and a small step overshot by more than 100 %. At 0.2 V the
sink's output conductance was about 18 uS whatever its length, so only
headroom helps there. OTA1 now has short devices with gain boosters on its
nMOS cascodes and a 4 pF load on each output in phase 1 only.

The mirror ratios were off by up to 19 % between single-finger and
multi-finger devices, so every mirror uses equal fingers with nf. The
switched-capacitor CMFB removed only a third of its error each sample
from power-up, and refresh capacitors equal to the sense capacitors now
halve it each sample. The output chopper moved from the outputs, where an
nMOS at the top of the window is near 4.5 kOhm at ss_cold, to the fold nodes
and the pMOS load drains, where every switch has more than 1.3 V of drive.

int1 first drew 268.5 uA at tt (about 483 uW) against the plan's 245 uA,
because its tail was sized for 35 uA a side of slew at ss_cold with a bench
bias of 6.4 uA, while the bias block gives about 7.1 uA there. The whole
converter then read 644 uW at tt against the plan's 640 uW. ib1 is now
4.5 units of the bias core instead of 5, and ota1_open, fed from the bias
block, reads 242.6 uA at tt and 37.2 uA a side of slew with 0.774 mS at
ss_cold (single runs).

2.7 Trim search
---------------

The first search raised READY on the same CLK edge that loaded its result
into TRIM. The model's testbench, which waits for READY and then reads
TRIM, read the code of the last trial instead (Ct(4) + 0.3 Cu gave 5,
Ct(15) + 0.7 Cu gave 17). READY now rises with FRAME, one tick after TRIM
takes the result, and the model's directed cases end on the expected codes.

A trial's count of ones moves in steps of 2·Cfb/64, about 0.27 Cu. In the
model at typical parameters, noise off, a count of exactly 32 covered
baselines from Ct(n) + 0.35 Cu to Ct(n) + 0.65 Cu about the boundary at
Ct(n) + 0.5 Cu, and the search keeps a bit only above 32. The residual after
the search therefore lies between about -0.33 and +0.67 Cu rather than
within ±0.5 Cu, and the directed case Ct(n) + 0.7 Cu ends on n + 1 with
only 0.03 Cu to spare (codes 4, 15 and 27).

3. Benches
==========

3.1 ngspice batch runs
----------------------

ngspice in batch mode runs the analysis a second time after a ``.control``
block that ends without ``quit``, and every ``param`` measure fails on that
pass. Every deck ends its control block with ``quit``. A ``.meas`` whose
``param`` holds only ``.param`` names also fails, so the ideal mean is computed
from measured capacitor currents.

3.2 Bench windows
-----------------

ngspice 45 rejects ``.meas`` windows (FROM, TO, TD) that name other measures,
so int2_step finds its windows in ``.control``. At ss_cold the bias bench rang
from point to point with trapezoidal integration; it uses Gear integration.

3.3 Saved vectors and measures
------------------------------

A deck that limits ``save`` to single nodes cannot measure ``v(a,b)`` or a
``par()`` expression afterwards, because ngspice keeps neither. int1_gain and
int1_step failed every measure this way. Both decks now form their
differences in B sources and save those nodes.

3.4 int1 step response against its sampling kicks
-------------------------------------------------

The first int1_step read 513 % overshoot for a differential step of 8 mV.
The step was measured on the outputs alone, and in the same window int2's
sampling capacitors and the quantizer's sum load y1a and y1b, which dipped
by 32 mV and recovered. The bench now runs a second, identical chain without
the steps, and reads each response as the difference of the two.

3.5 Start-up time of a core that never starts
---------------------------------------------

bias_startup found its settling time with a crossing measure. With the
start-up device on the wrong gate line the core stayed at 8 pA, the measure
found no crossing, and the bench printed no figure instead of a failing one.
The settling time is now the last time point out of band, so a core that
never starts reads the whole run.

3.6 int1 benches reading the wrong samples or beyond the window
----------------------------------------------------------------

With the logic in kit cells the int1 benches read samples whose place had
moved with the lost ticks of 1.6. With the mixed view sample 0 starts at
t0 = 19.5 us in every run, and a debug run of int1_gain at tt showed b = 1
integrated in phase 2 of sample 0 (+0.416 V, settled to 0.4 mV at the
summing nodes) and b = 0 in sample 1 (-0.136 V). Two reading faults
remained. int1_step took the end of phase 2 from the first falling ph2
after t0, but the previous sample's phase 2 ends a few ns after t0, so it
read the last warm-up sample; its phase-2 reads now count from t0 + 0.1 us.
int1_gain forced b = 1 in sample 0 and b = 0 after it, and read its last
chord at y1a - y1b = -0.56 V at tt, 0.28 V per side and outside the
+-0.25 V window that the integrators keep for means of 0.15 to 0.85. That
chord gave 55.5 dB against 66.4 and 66.6 dB for the other two. With the
chord ended a sample earlier the run read 66.4 dB at tt and 69.0 dB at
ss_cold, but at ff_hot the MIM corner makes each b = 0 sample three times
larger and the outputs reached -1.28 V, where the gain read 12.4 dB. A fixed
b pattern cannot hold the outputs in range at every corner, so the bench now
closes the loop with the quantizer and takes the gain from the outputs that
the modulator itself visits (int1_gain_post.py, cdc/gain.py).

int1_step read 24 % overshoot (tt) for its phase-1 differential step. The
step went in at t0 + 3.1 us, 25 ns before phase 1 opened, so the window held
the phase-1 switching kicks of the stepped chain and of the reference chain,
which sat 9 mV apart in state and recovered by different amounts. The step
itself, after its feedthrough spike, settled to its final value in 25 ns
without passing it. The differential and common-mode phase-1 steps now go in
75 ns into phase 1, once the kicks have settled, as the deck describes.

3.7 int1 gain read on a switching edge
--------------------------------------

The first int1_gain read 75.9 and 74.4 dB at ss_cold and ff_hot, about 10 dB
above OTA1's own open-loop gain. It read the outputs and the summing nodes
at the ph1d falling edge, interpolated at VDD/2, in the middle of the kick
from the switches that ph1d drives. At that instant ga - gb moved by about
100 uV and the outputs by about 0.5 mV, as large as the static error, and
the kick partly cancelled the trend of the error with the output. A debug
copy of that bench on the old circuits, read 10 ns earlier, gave 61.6 and
60.6 dB, in line with the old OTA1's 61 to 65.6 dB. The bench is now a
block bench that reads 20 ns before phase 1 ends, while int1 holds.

3.8 Charge and capacitance measurements in the front-end bench
--------------------------------------------------------------

``.meas integ`` with a 2 ns maximum step read the feedback charge at tt as
99.3 % (99.97 % at a 0.25 ns step). The bench integrates the currents with
controlled sources onto 1 pF meters instead, which read 100.00 % at 2 ns.
At ff_hot the operating-point leakage through a meter's 1 Tohm resistor
charged it to -1.1 MV, so the meters start at 0 V through ``.ic``. A copy of
the electrode node read 1515 fF at ff_hot, because the off excitation
switches leak 1.1 to 1.35 uA at 105 C. The electrode capacitance is now
read over a 20 ns ramp with the leakage at both levels taken out, in the
front-end bench and in the capacitance run of cdc_tt and the modulator.

3.9 Scratch runs against signoff's settings
-------------------------------------------

signoff runs ngspice with ``ngbehavior=hsa``. A scratch deck without it
gave 156.3 against 143.9 uA of OTA1 current and 34.0 against 32.8 uA of
slew at ss_cold, so scratch runs copy signoff's ``.spiceinit``. Under hsa
every DC point needs gmin stepping, and the switched-capacitor CMFB node
has no DC path, so ota1_open holds the CMFB node with a bench servo found
from a transient, and its DC sweeps are coarse.

3.10 Model parameter runs
-------------------------

The first int1 deck of the model bench took its reset from an and2_1 as
int1_gain does, and ngspice stopped on an unknown subcircuit, because the
model bench lists only the cells that it simulates. The reset is now a PWL
source through a buf_2 that follows phase 1 in the warm-up samples.

The same 30 pF island capacitor, read as the mean current of a 20 ns ramp
over the ramp and 20 ns after it, gave 30.3 pF in the int1 deck
(reltol = 1e-4) and 32.4 pF in the noise deck (default reltol). The
current rings at the corners of the ramp. Both decks now read it over the
middle half of a 40 ns ramp and agree at 30.09 pF (tt).

The first noise run saved no noise vectors, because the ``save`` list of
the transient also holds for later analyses, so the control block issues
``save all`` before the noise run. With ``rshunt = 1e12`` on every node
and 1 Tohm holds, the floating summing nodes sat at 0.03 V instead of
0.60 V in the noise run's operating point. With 1 Gohm holds and no
rshunt, tt and ss_cold held their levels, but at ff_hot sa sat at 0.32 V
against 0.66 V, because the junctions on the summing node leak about
0.3 nA at 105 C. The holds are now noiseless 10 Mohm resistors on the
summing nodes and 100 Mohm on the gates, whose corners lie near 0.5 kHz,
well below the 10 kHz start of the noise integral. The bench fails if
y1a, y1b or sa sits more than 20 mV from the transient's phase-2 level.

Read at the island tops, the noise density stayed near 0.55 nV/rtHz up to
100 GHz, and the integral did not converge. Behind the 50 ohm plate source
the switch's white noise appears on both plates of the island capacitor
alike, which moves no charge. The deck now reads the voltage across each
capacitor, which falls above about 35 MHz.

The trip search's ``stop when`` breaks print "simulation interrupted",
which the log check of the whole-converter runs treats as an error. The
model bench takes out exactly as many of those lines as the deck sets
breaks, and fails on any other count.

3.11 Logic testbench
--------------------

The first full run of logic_tb judged three conversions and three means
instead of four, because the trim-load step started 100 samples into the
second conversion, whose READY then fell, so that conversion was never
closed. The step now waits for the next FRAME first. The testbench fails
when fewer conversions, means, searches, trials or gaps are judged than its
sequence calls for, so a step that silently stops checking shows as a
failure.

4. Layout
=========

4.1 int1 drawing faults
-----------------------

Tcl divides integers as integers, so a width of 5 gave a half-width of 2
and put MB0's gate strap across its source column, which shorted VDD to ib
in LVS. Every half is now taken with ``/ 2.0``. The generator's unused gate
contact pads (0.29 x 0.23 um) are under the metal1 minimum area and gave 29
KLayout and 87 Magic errors, so the gate contacts are strapped at both ends
of the fingers and the straps joined beside the ring. In the first draw with
two transistor rows, LVS found 58 nets against 45 and nine VDD wells and
four tail wells open: the generator's guard ring is local interconnect all
round and gets metal1 only on the side its via option names, and the upper
row's body ties land on the bottom of the ring. The upper row now asks for
the bottom side.

4.2 Output coupled onto the floating pair gates
-----------------------------------------------

The first extraction of the rebuilt int1 carried 5.05 fF from ga to y1a and
4.84 fF from gb to y1b, where the output drops of the phase-1 load and the
CMFB caps ran 0.5 um beside the Cc top-plate drop for about 27 um. The
gates float in the hold phase, so the summing node moved by C(ga-y1a)/Cc,
1.25e-3 of every output change, which acts as a finite gain. int1_gain on
the extracted block read 58.7 dB against 90.3 dB on the schematic, while
its gate-referred gain was still 92.0 dB. Both capacitor stacks now drop
their top plates on the outer side, each Cc top-plate drop has a VSS drop
beside it, the group above Cc sits 10 um away instead of 4 (at 4 um Cc's
top plate still faced the output plate with 0.45 fF), and the gate tracks
sit either side of vr3. The couplings are now 0.003 and 0.001 fF, and the
extracted block reads 88.3 to 89.3 dB at the three corners (single runs of
``signoff sim signoff/int1.toml int1_gain``).

4.3 MIM overlap in the extraction
---------------------------------

Magic's extraction adds the metal4-to-metal3 overlap capacitance across
every MIM unit on top of the cap_mim_m3_1 device, although the capacitor's
own top plate lies between the two metals. One 20 um unit extracted alone
gave 35.8 fF between its plates, 4.5 % extra. In int1 this is 2969 fF of the
6355 fF of wiring, about 4.3 % on Cint and 4.5 % on Cc. The extracted block
therefore carries its capacitors that much high. It is listed as a tool
finding in ``signoff/pending``.

5. Model
========

5.1 Parameter names compared as strings in Icarus
-------------------------------------------------

The first parameter reader chose the parameter with a ``case`` on the name
read by ``$sscanf``. Icarus 13 compiled it, but at run time every name after
the first matched the wrong branch (cu was reported as given twice) and vvp
printed "%cmp/u operand width mismatch". The reader now compares the name
with each parameter in turn.

5.2 Interferer and offset errors below one CoI2 step
----------------------------------------------------

A CoI2 result of 1000 samples moves in steps of 2·Cfb/500500, about 8 aF.
With noise off, the 1.5 kHz interferer and a 3 mV OTA1 offset left every
bit of a conversion unchanged, so the plain results read no error at all
(the rejection came out at about 229 dB, from rounding). Where such a
disturbance does flip a bit, the plain result jumps by a step or more, which
says nothing about the disturbance either. Both figures therefore add the
residue of the last sample, Cint·(y1a + y2a/k2), to the CoI2 sum, which takes
out the quantization error and leaves the disturbance. At the typical
parameters the corrected results give 143.8 dB and 0.05 aF, while a DC
input reads within 0.5 aF of its residual.

5.3 Trim code read on the edge that raises READY
------------------------------------------------

The first searches against the model ended one count high at Ct(15) +
0.7·Cu (17 against 16). The logic loads the final code and raises READY on
the same clock edge, and the testbench read TRIM as soon as READY rose,
before the code's update had landed, so it reported the code of the last
trial. The testbench now reads TRIM half a clock cycle after READY rises.

5.4 Unit cells read high by the capacitance run
-----------------------------------------------

The DAC run of the model bench read Cu as 235.01 fF at tt, which is the
kit's value for the 10.69 µm cell (2 fF/µm² over 10.84 µm squared), while
the capacitance run of cdc_tt, the modulator and the model bench read
236.7 fF. That run took the mean current of a 1 V ramp with ``.meas avg``
at a 0.5 ns maximum step, and ngspice's average over a current that steps
at the ramp's corners came out 0.65 % high (0.04 % at 50 ps, 0.006 % at
20 ps). The same bias lifted Ch and Cp. The run now uses a 50 ps maximum
step, which costs about 0.8 CPU-seconds more. cu, ch and Cp set the ideal
means and the codes of cdc_tt and the modulator. At tt the ideal of cdc_tt
at code 26 rises from 0.516 to 0.530, about half of the gap in 1.8, and the
nearest code becomes 27. The modulator's 16 pF run moves from code 22 to 23.

5.5 Logic testbench left on the typed unit counts
-------------------------------------------------

Once the model took C0, the search cell, the trim bits and Cfb from the
front end's DAC run, the first ``signoff sim`` of logic_tb stopped in
iverilog, because the testbench still built Ct and Cfb from the model's
former cu and ch with the unit counts of the transfer function. It now
takes Ct and Cfb from the same measured parameters as the model, so its
ideal means and directed search cases follow the DAC that the model
switches.
