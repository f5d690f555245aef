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

@CHARACTERISTICS@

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
its bench measures at each corner (@MODEL_RUN@).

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
Gap sequence (plates, island)       from the end of phase 1, about 20 ns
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
4. Wait for READY to rise, about 0.34 ms after CAL (the rest of the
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
shown below (@MODEL_RUN@).

.. image:: datasheet_trim.png
   :width: 60 %

A CAL edge during a search restarts it, TRIM_LD is ignored during a search,
and RST_N stops it and returns TRIM to 16 with the Cu/2 cell in.

8. Layout
=========

@LAYOUT@

.. image:: int1_layout.png
   :width: 80 %

9. Open Items
=============

@OPEN@
