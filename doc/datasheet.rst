.. ============================================================================
.. datasheet.rst  CDC macro datasheet
.. ============================================================================

=====================================================
CDC Capacitance-to-Digital Converter Macro, SKY130A
=====================================================

1. Description
==============

The CDC macro reads a capacitive displacement probe whose two electrodes
face a floating target. It converts the series capacitance of the
electrode pair, less a trimmed baseline, into a bitstream. The converter is
an incremental second-order feedforward 1-bit sigma-delta modulator that
samples at 1 MHz from a 4 MHz clock. Each conversion holds 1000 samples
(1 ms), and a second-order cascade of integrators (CoI2) in the host
decimates it. The span is 2 pF about a baseline of 0 to 6 pF, which a 5-bit
trim DAC and a built-in search cancel.

The first integrator is a chopped differential charge integrator. Every 50
samples the chopper inverts the electrode excitation and the feedback DAC,
and exchanges the summing-node ends of the two integrating capacitors behind
an output chopper. The signal then builds up with one sign on each
capacitor, while the OTA offset, its 1/f noise and interference common to
the electrode pair alternate and cancel in the CoI2 weights.

.. image:: block_diagram.png
   :width: 90 %

The macro is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, with a phase generator and sequencer in sky130_fd_sc_hd cells.
The first integrator (int1) is drawn and its extracted layout is signed
off. The other blocks are schematics with estimated wire loads.

2. Pins
=======

The pins are listed in the following table.

=====================  =========  ===============================================
Pin                    Type       Function
=====================  =========  ===============================================
VDD, VSS               supply     1.62 to 1.98 V
CLK                    input      4 MHz clock, four ticks a sample
RST_N                  input      Asynchronous reset, low active
CAL                    input      A rising edge starts the trim search
TRIM_IN[4:0]           input      Trim code to load
TRIM_LD                input      Loads TRIM_IN while high and no search runs
E1, E2                 analog     Electrode pads
BS                     output     Bitstream
FRAME                  output     High with the bit of sample 0 of each conversion
TRIM[4:0]              output     Trim code in use, the trial code during a search
READY                  output     High while conversions run on one trim code
=====================  =========  ===============================================

3. Operating Conditions
=======================

The conditions under which the characteristics of Section 4 hold are listed
below.

=====================================  ==========================================
Condition                              Range
=====================================  ==========================================
Supply VDD                             1.62 to 1.98 V
Junction temperature                   -40 to 105 C
CLK                                    4 MHz, 50 % duty cycle
Electrodes to target (Cs1, Cs2)        4 to 16 pF each, matched within 1 %
Pad capacitance of each electrode      about 1 pF
Differential baseline                  0 to 6 pF
Span about the trimmed baseline        -1 to +1 pF (2 pF)
Target to interferer                   up to 500 fF at 1 V
=====================================  ==========================================

4. Electrical Characteristics
=============================

The characteristics below come from one ``.ci/run`` on a clean clone of
commit dc1460c (2026-12-21). Each gives the specification's limit, the worst
figure over the corners that its row runs (tt, ss_cold and ff_hot unless
one is named), the margin and the run that made it. Schematic means that
every block but int1 is simulated from its schematic with estimated wire
loads, and int1 extracted means its drawn layout with wiring capacitance.

.. list-table::
   :header-rows: 1
   :widths: 34 13 11 11 13 18

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Margin
     - Run
   * - Supply power, 1.8 V, 27 C, 16 pF electrodes
     - at most 750 uW
     - 591.4 uW
     - tt
     - 158.6 uW
     - cdc_tt, int1 extracted
   * - Supply power, stretch goal
     - at most 400 uW
     - 591.4 uW
     - tt
     - missed by 191.4 uW
     - cdc_tt, int1 extracted
   * - Bitstream mean against ideal, 300 samples with trim and interferer
     - at most 0.03
     - 0.0015
     - tt
     - 0.0285
     - cdc_tt, int1 extracted
   * - Bitstream mean against ideal, worst of 4, 8 and 16 pF, 200 samples
     - at most 0.03
     - 0.0050
     - ss_cold
     - 0.0250
     - modulator, int1 extracted
   * - Model against transistors, same three inputs
     - at most 0.03
     - 0.005
     - every corner
     - 0.025
     - modulator, model and int1 extracted
   * - int1 DC gain, full trim load, converter sign-off
     - at least 66 dB
     - 88.37 dB
     - ss_cold
     - 22.4 dB
     - int1_gain, int1 extracted
   * - int1 DC gain, full trim load, int1 sign-off
     - at least 66 dB
     - 88.16 dB
     - ss_cold
     - 22.2 dB
     - int1_gain, int1 extracted
   * - int1 DC gain under mismatch, 10 samples
     - at least 66 dB
     - 84.55 dB
     - ss_cold
     - 18.6 dB
     - int1_gain, int1 extracted
   * - Quantizer, correct sign 2 mV beyond the trip point
     - at most 100 ns
     - 1.28 ns
     - ss_cold
     - 98.7 ns
     - quantizer, schematic
   * - Quantizer under mismatch, 10 samples
     - at most 100 ns
     - 1.30 ns
     - ss_cold
     - 98.7 ns
     - quantizer, schematic
   * - int1 step overshoot, differential and common mode
     - at most 10 %
     - 0.093 %
     - ff_hot
     - 9.9 %
     - int1_step, int1 extracted
   * - int2 step overshoot, differential and common mode
     - at most 10 %
     - 0.30 %
     - tt
     - 9.7 %
     - int2_step, schematic
   * - Bias start-up to 5 %, 1 us and 1 ms supply ramps
     - at most 50 us
     - 1.52 us
     - ss_cold
     - 48.5 us
     - bias_startup, schematic
   * - Bias start-up under mismatch, 10 samples
     - at most 50 us
     - 1.60 us
     - ss_cold
     - 48.4 us
     - bias_startup, schematic
   * - Noise per 1 ms conversion, rms
     - at most 100 aF
     - 16.8 aF
     - ff_hot
     - 83.2 aF
     - model, .noise and kT/C estimate
   * - Noise per conversion, stretch goal
     - at most 50 aF
     - 16.8 aF
     - ff_hot
     - 33.2 aF
     - model, .noise and kT/C estimate
   * - Rejection of 1 V, 1.5 kHz through 500 fF, 1 % mismatch
     - at least 90 dB
     - 143.5 dB
     - ss_cold
     - 53.5 dB
     - model
   * - Baselines 0 to 6 pF within 0.2 pF after the search, 200 draws
     - at least 98 %
     - 100 %
     - every corner
     - 2 %
     - model with the logic
   * - Failed checks of the logic testbench
     - at most 0
     - 0
     - no corner
     - 
     - logic and model in Icarus
   * - Outputs unknown after reset
     - at most 0
     - 0
     - no corner
     - 
     - logic in Icarus
   * - Routed logic, DRC and routing violations
     - at most 0
     - 0
     - no corner
     - 
     - OpenROAD flow, sky130hd
   * - Worst slack, slow Liberty (ss_n40C_1v60), 5 % derate
     - at least 0 ns
     - 0.449 ns
     - slow
     - 0.449 ns
     - routed logic
   * - Worst slack, fast Liberty (ff_n40C_1v95), 5 % derate
     - at least 0 ns
     - 0.126 ns
     - fast
     - 0.126 ns
     - routed logic

5. Transfer Function
====================

The mean of the bitstream over a conversion is

    mean(BS) = 1/2 + (Cx' - Ct) / (2 Cfb)

with Cx' = Cs1 Cs2 / (Cs1 + Cs2) + Cp/2, where Cp is the grounded
capacitance of one electrode node (pad and front end), Cfb = 8.5 Cu = 2 pF,
and Ct = C0 + Cfb + n Cu for the trim code n. Per side C0 + Cfb holds
9 units and two half units (10 Cu), so Ct runs from 2.35 to 9.64 pF in
steps of Cu = 0.235 pF at the typical corner. The MIM capacitors move by
about +-11 % over the process, and Cu, Cfb and Ct move together, so the
span in means stays fixed while the span in farads follows the MIM corner.
The host forms the CoI2 result of a conversion as

    Cr = (sum over n of (1000 - n) b[n] / 500500 - 1/2) 2 Cfb

where b[n] is the bit of sample n, n = 0 ... 999, and sample 0 is the one
with FRAME high.

The figures below come from the real-number model at the parameters that
its bench measured at each corner in the same run (``model``, commit
dc1460c).

.. image:: datasheet_transfer.png
   :width: 60 %

.. image:: datasheet_noise.png
   :width: 60 %

.. image:: datasheet_rejection.png
   :width: 60 %

The rejection falls with the interferer frequency, because only the
change of the interferer across phase 2 and the gap before it reaches the
summing nodes. An interferer near the 10 kHz chopper frequency and its
harmonics is folded towards DC.

6. Timing
=========

A sample lasts four CLK periods (ticks). Its events are listed in the
following table, counted from the rising CLK edge that starts tick 0.

==================================  ============================================
Event                               Time
==================================  ============================================
Phase 1 (electrodes excited)        tick 0.5 to tick 2
Latch fires                         start of tick 1
Decision registered, BS changes     start of tick 2
Gap sequence (plates, island)       12 to 19 ns after phase 1 falls
Phase 2 (charge to int1)            tick 2.5 to tick 4
BS valid for the host               rising CLK edge that starts tick 3
==================================  ============================================

FRAME is high with the bit of sample 0 of each conversion, and is read on
the same edge as BS. Conversions follow one another without a gap. Sample 0
of each conversion resets both integrators in its phase 1 and integrates in
its phase 2. Its latch would decide on the reset state, so the logic
reports and feeds back a fixed 0 instead.

RST_N passes a two-stage synchroniser. While it is low both phases are low.
After its release the sequencer runs 16 warm-up samples with both
integrators reset in every phase 1, and sample 0 of the first conversion
starts 16.25 to 16.5 us after RST_N rises between CLK edges.

A conversion is valid when READY stays high from its FRAME to the next.
READY falls when TRIM_LD changes the code outside sample 0, or when a search
starts, and rises again with FRAME in the next sample 0.

7. Trim Procedure
=================

The search finds the code that cancels the baseline of the probe at rest.
A tester runs it as follows.

1. Apply VDD and CLK, hold RST_N low for at least two CLK periods, and
   release it.
2. Set the probe at its rest position.
3. Raise CAL and hold it high for at least two CLK periods. READY falls
   on the third rising CLK edge after CAL rises.
4. Wait for READY to rise, about 0.33 ms after CAL (the rest of the
   warm-up, if any, and five trials of 64 samples). FRAME rises with it.
5. Read TRIM[4:0] and store it. CAL may return low at any time after
   step 3, and must be low before the next search.
6. At later power-ups, set TRIM_IN[4:0] to the stored code and hold
   TRIM_LD high for at least one sample (1 us), then wait for READY.

During the search the Cu/2 cell is out, and each trial sets one bit from the
MSB, resets both integrators, counts the ones of BS over 64 samples and
keeps the bit when the count exceeds 32. The Cu/2 cell is then switched back
in. The residual Cx' - Ct after the search lies between about -0.33 Cu
and +0.67 Cu. The residual over 200 random baselines at each corner is
shown below (``model``, commit dc1460c). The worst residual was 181 fF
(ss_cold), against the 200 fF of the specification.

.. image:: datasheet_trim.png
   :width: 60 %

A CAL edge during a search restarts it, TRIM_LD is ignored during a search,
and RST_N stops it and returns TRIM to 16 with the Cu/2 cell in.

8. Layout
=========

int1 is drawn by ``layout/int1.tcl`` from the kit's Magic device generators
and measures 143,955 um2. Its transistors stand in two rows with a routing
channel between them, the input pair is common-centroid (ABBA), and Cint_a
and Cint_b are interdigitated in four columns of two units ringed by 16
dummy units. The int1 sign-off (``signoff/int1.toml``) runs DRC in KLayout
and Magic, LVS, extraction of wiring capacitance and the int1_gain row on
the extracted block. The other blocks are not drawn yet, so the macro's
outline and pin positions are not fixed.

.. image:: int1_layout.png
   :width: 80 %

9. Open Items
=============

The following items are open. None of them is a row of the specification.

* The noise figure is an estimate. ngspice has no periodic noise analysis,
  so the model takes OTA1 and switch noise from ``.noise`` of the int1 block
  and adds kT/C of phase 1.
* The model's sweep of Cr from -1.2 to +1.2 pF puts int1's peak at
  0.262 V a side at ff_hot (Cr = +1.0 pF), 12 mV beyond the 0.25 V window
  of the plan. The converter meets its function row at ff_hot at Cr near
  +0.9 pF on the transistors.
* Magic's extraction adds metal4-to-metal3 overlap capacitance across every
  MIM unit on top of the MIM device, so the extracted int1 carries Cint and
  Cc about 4.3 % and 4.5 % high.
* Only int1 is drawn. The macro's outline, pins and power grid are not
  fixed yet.
* The sign-off is estimated to need about 125 minutes on a two-core
  machine, over the 120 minutes that CI may take.
* The stretch power of 400 uW is missed (591 uW).
