.. ============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ============================================================================

=============================
CDC Architecture Review Table
=============================

1. Plan
=======

The plan was reviewed before design by readers who had no part in it. They
worked concrete cases by hand and reported only faults they could show. The
table below gives each failing case, its severity, the fix, and the test or
run that covers it. The figures of the runs named here are in the README
and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim search that keeps a bit while the residual is positive ends with
       Cr between 0 and Cu, so only 76 to 96 % of baselines fall within 0.2 pF.
     - serious
     - A separate Cu/2 cell is switched out during the search and back in
       afterwards, so the residual lies within +-Cu/2.
     - The cell is in ``frontend``, switched by ``th`` from the search in
       ``cdc_logic``. ``model`` runs the search against the model at every
       corner (row ``trim``, 200 baselines). ``logic_tb`` runs the directed
       cases Ct(n) + 0.3, 0.5 and 0.7 Cu for n = 4, 15 and 27 (row
       ``logic_bench``), and ``tests/test_trim_search.py`` the counts of 32
       and 33 and the bit order.
   * - 2
     - A unipolar feedback DAC equal to the span clips at Cr = +0.95 pF at the
       low MIM corner and drives int2 out of range.
     - serious
     - The feedback DAC is bipolar (+-Cfb VDD per side about the trim charge),
       so the span uses means 0.25 to 0.75.
     - ``modulator`` runs Cr near -0.9, 0 and +0.9 pF at every corner.
       ``model`` sweeps Cr from -1.2 to +1.2 pF at every corner and prints
       each integrator's peak (no row).
   * - 3
     - Pad capacitance on the electrode nodes is differential baseline
       (Cx' = Cx + Cp/2); a model without it is off by 0.28 of full scale.
     - serious
     - Benches carry 1 pF pads, and the ideal mean uses Cx' with Cp measured
       in the same run (case 17).
     - ``cdc_tt`` and ``modulator``, and ``model`` (row ``trim``) with Cp
       measured in its own run. ``modulator`` compares the model with the
       transistors (row ``agreement``).
   * - 4
     - Exchanging whole capacitors moved each summing node by the full int1
       state and pulled the OTA gate below ground.
     - serious
     - Only the summing-node ends change nodes, and an output chopper keeps
       the feedback negative.
     - ``int1_step`` holds int1 at its largest state, exchanges 20 times, and
       prints the gate range and the charge lost per exchange.
   * - 5
     - A latch fired at the end of phase 1 leaves only the non-overlap gap to
       decide, so the feedback charge starts late.
     - moderate
     - The latch fires at the start of tick 1; the decision is registered at
       tick 2 and moves the feedback plate in the gap sequence.
     - ``quantizer`` clocked by ``cdc_logic``, with 10 mismatch samples at
       ss_cold; ``modulator`` at ss_cold.
   * - 6
     - A whole reset sample left 999 integrating samples and chopper blocks of
       24 and 25, so a 3 mV offset leaked about 45 aF into every result.
     - moderate
     - The reset occupies phase 1 of sample 0 and its phase 2 integrates; the
       blocks are 25, 50 x 19, 25.
     - ``tests/test_logic.py`` and ``logic_tb`` check the blocks and a zero
       CoI2-weighted sum on the RTL. ``model`` runs the model with a 3 mV
       offset and no noise at every corner.
   * - 7
     - OTA1 sized at tt settles too slowly at ss_cold.
     - moderate
     - OTA1 is sized at ss_cold (cases 13 and 20).
     - ``int1_step`` prints the end-of-phase-2 error of the input and feedback
       charge at every corner.
   * - 8
     - Three modulator inputs in series exceed the CI time.
     - moderate
     - The ``modulator`` command runs its three inputs as parallel ngspice
       runs, each in its own folder.
     - Bench times recorded in the README.
   * - 9
     - The drawn int1 lacked a configuration of kind analog for DRC, LVS and
       extraction.
     - moderate
     - ``signoff/int1.toml`` runs DRC, LVS and extraction and the int1_gain
       row on the extracted block.
     - ``signoff run signoff/int1.toml`` in CI.

2. First Circuit
================

The first complete circuit was read again by one reviewer with no part in it,
who ran single-block checks at one corner each. The plan was changed where a
finding touched it. The table below follows the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The DAC top-plate and summing-node switches sat in the CMOS dead band
       at VDD/2. At ss_cold with 16 pF and code 31 the front end delivered 46
       to 56 % of the expected charge, which is the modulator's 0.303 error.
     - serious
     - Summing nodes, DAC top-plate reference and int1 reset on the buffered
       VDD/3 tap ``vr3`` in ``bias``.
     - ``fe_charge`` at every corner with 16 pF and code 31 (rows
       ``fe_feedback`` and ``tap_error``), ``tap_step`` and ``bias_startup``
       for the tap's stability and start-up, and ``modulator`` at ss_cold.
   * - 11
     - OTA1's DC gain was 58 to 65 dB, while int1_gain read about 10 dB more
       at ss_cold and ff_hot.
     - serious
     - Gain boosters on OTA1's nMOS cascodes. The first int1_gain read on a
       switching edge (design notes, 3.7) and was rebuilt as a block bench.
     - ``ota1_open`` at every corner (row ``ota1_gain``, at least 72 dB), and
       ``int1_gain`` on the schematic and the extracted block.
   * - 12
     - The plate drivers were too weak at ss_cold, and the feedback plate
       followed b in phase 1, so it swung twice when b changed.
     - serious
     - Stronger final stages, gated by the static trim bits. The plates move
       once a sample, at step 4 of the gap sequence.
     - ``fe_charge`` prints each plate's settling at every corner.
       ``modulator`` at ss_cold.
   * - 13
     - OTA1 slewed at about 20.5 uA per side at ss_cold, so the largest
       phase-2 charge took 255 of the 375 ns.
     - serious
     - OTA1 delivers at least 35 uA per side at ss_cold.
     - ``int1_step`` end-of-phase-2 error at ss_cold with a 30 pF island,
       and ``ota1_open``'s slew current.
   * - 14
     - The int1 reset was 44 kOhm at ss_cold, a time constant of 1.4 us
       against one 375 ns phase.
     - moderate
     - Reset switches at VDD/3 sized for 40 ns or less.
     - ``int1_reset`` from the largest state at every corner (row
       ``int1_reset``).
   * - 15
     - The exchange switches changed on the edge that ends phase 2, before
       the phase-2 switches had opened.
     - moderate
     - The chopper moves at tick 0.5, and the exchange follows inside phase 1
       with a break-before-make gap from the lag cells.
     - ``tests/test_logic.py`` (exchange only in phase 1, gap of at least
       2 ns). ``int1_step`` charge lost per exchange.
   * - 16
     - RST_N asserted inside phase 2 let phase 1 rise 0.04 ns after phase 2
       fell and overlap ph2d.
     - moderate
     - Phase 1 waits for the run flag, so a reset takes both phases low and
       the delayed copies follow in order.
     - ``tests/test_logic.py`` and ``logic_tb``, RST_N asserted in each
       tick.
   * - 17
     - The ideal mean counted only the bench pad and left out 74.5 fF of the
       front end's own capacitance on each electrode node.
     - moderate
     - ``cdc_tt`` and ``modulator`` measure Cp of both electrode nodes with
       the front end attached at the same corner, and the ideal uses it.
     - ``cdc_tt`` and ``modulator`` print ``cp_ff``.
   * - 18
     - The first decision of each conversion was taken on a reset state, so
       the result depended on simulator noise.
     - moderate
     - The logic reports and feeds back a fixed bit in sample 0 (and in the
       warm-up samples).
     - ``tests/test_logic.py`` drives the latch to 1 in every sample 0 and
       ``logic_tb`` in every reset sample, and both read 0 on BS.
       ``modulator`` checks BS of sample 0 in every run (row ``first_bit``).
       The solver check of the design notes (1.12).

3. Changed Plan
===============

The changed plan was read by one more reviewer with no part in it, by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A feedback plate swung rail to rail with a polarity set by b needs a
       phase-1 level that depends on b, which arrives during phase 1.
     - serious
     - The feedback capacitor is 2 Cfb per side, its phase-1 level set by the
       chopper, moved at step 4 only when the decision asks for it, and C0 is
       smaller by Cfb.
     - ``fe_charge`` with b patterns that change every sample.
       ``modulator`` at ss_cold.
   * - 20
     - gm of 0.44 mS leaves about 6 % of the error after slewing at ss_cold.
     - moderate
     - gm of at least 0.72 mS at ss_cold.
     - ``ota1_open``'s gm and ``int1_step``'s end-of-phase-2 error at
       ss_cold.
   * - 21
     - 35 uA per side at ss_cold means about 440 uW in int1 at tt.
     - moderate
     - The power budget says so; the 750 uW row holds, and ib1 was trimmed
       so that the whole converter stays within the plan's 640 uW.
     - ``cdc_tt`` power at tt with int1 extracted.
   * - 22
     - The output chopper's nMOS at the top of the output window is near
       4.5 kOhm at ss_cold, inside int1's loop.
     - open
     - The chopper moved to OTA1's fold nodes and pMOS load drains, where
       every switch has more than 1.3 V of drive.
     - ``int1_step`` settles and exchanges at the top of the output window
       at every corner.

4. Project Runs
===============

Two further cases were found by the project's own runs and checks. Each is
fixed and covered as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - FRAME and BS one bit out of step: a tester that starts at the first
       edge with FRAME high read the stale b[999] first.
     - serious
     - BS and FRAME are registered together at the start of tick 2 and hold
       for four ticks.
     - ``tests/test_logic.py`` reads BS from FRAME as a tester does, and
       ``cdc_tt`` and ``modulator`` decimate from the BS and FRAME pins.
   * - P2
     - The 16 pF load never ran at the slow corner, so a switch that fails
       with 16 pF at 1.62 V and -40 C met every row.
     - moderate
     - The three ``modulator`` runs use 4, 8 and 16 pF electrodes at every
       corner.
     - ``modulator`` at tt, ss_cold and ff_hot, in every sign-off run.
