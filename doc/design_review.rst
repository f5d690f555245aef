.. ============================================================================
.. design_review.rst  review findings of the architecture and their coverage
.. ============================================================================

=============================
CDC Architecture Review Table
=============================

1. Findings
===========

The architecture was reviewed before design by readers who had no part in it.
They worked concrete cases by hand and reported only faults they could show.
A second reading of the plan added cases 10 and 11. The table below gives each
failing case, its severity, the fix, and the test or run that covers it. A run
marked *later* belongs to a part that is not built yet and is listed in
``signoff/pending``. The benches named in the last column exist, and their
present figures, some of them not yet valid, are given in the README.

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
     - A separate Cu/2 cell (``tha``, ``thb``) is switched out during the
       search and back in afterwards, so the residual lies within +-Cu/2.
     - The cell is in ``frontend`` and driven by ``cdc_logic`` (held in).
       The search, the trim row and the directed cases are *later*.
   * - 2
     - A unipolar feedback DAC equal to the span clips at Cr = +0.95 pF at the
       low MIM corner and drives int2 out of range.
     - serious
     - The 2 pF feedback DAC is bipolar (+-Cfb VDD per side), so the span uses
       means 0.25 to 0.75.
     - ``modulator`` runs at Cr near -0.9, 0 and +0.9 pF at every corner.
       The model sweep of integrator peaks is *later*.
   * - 3
     - Pad capacitance on the electrode nodes is differential baseline
       (Cx' = Cx + Cp/2); a model without it is off by 0.28 of full scale.
     - serious
     - Benches carry 1 pF pads, the ideal mean uses Cx', and C0 = 2.35 pF with
       Cu = 0.235 pF covers Cx' from 2.5 to 8.5 pF at both MIM corners.
     - ``cdc_tt`` and ``modulator`` compare with Cx'. Trim row *later*.
   * - 4
     - Exchanging whole capacitors moved each summing node by the full int1
       state and pulled the OTA gate below ground.
     - serious
     - Only the summing-node ends change nodes, and an output chopper keeps the
       feedback negative.
     - ``int1_step`` holds int1 at its largest state, toggles the exchange 20
       times, and prints the gate range and the charge lost per exchange.
   * - 5
     - A latch fired at the end of phase 1 leaves only the non-overlap gap to
       decide, so the feedback charge starts late.
     - moderate
     - The latch fires at the start of tick 1 and holds through phase 2; the
       bit is ready long before the plates move.
     - ``quantizer`` clocked by ``cdc_logic``, with 10 mismatch samples at
       ss_cold; ``modulator`` at ss_cold.
   * - 6
     - A whole reset sample left 999 integrating samples and chopper blocks of
       24 and 25, so a 3 mV offset leaked about 45 aF into every result.
     - moderate
     - The reset occupies phase 1 of sample 0 and its phase 2 integrates; the
       blocks are 25, 50 x 19, 25.
     - ``tests/test_logic.py`` checks the blocks and a zero CoI2-weighted sum
       on the RTL. The model run with a 3 mV offset is *later*.
   * - 7
     - OTA1 sized at tt settles too slowly at ss_cold.
     - moderate
     - OTA1 has a 64 uA tail and 32 uA folded branches, sized for settling
       at ss_cold rather than at tt.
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
     - ``signoff/int1.toml`` comes with the layout.
     - *later*, with the layout.
   * - 10
     - FRAME and BS one bit out of step: a tester that starts at the first
       edge with FRAME high reads the stale b[999] first.
     - serious
     - BS and FRAME are registered together at the start of tick 2 and hold
       for four ticks. The edge that starts tick 3 of sample 0 reads b[0].
     - ``tests/test_logic.py`` reads BS from FRAME as a tester does, and
       ``cdc_tt`` and ``modulator`` decimate from the BS and FRAME pins.
   * - 11
     - The full 16 pF load never runs at the slow corner, so a switch that fails
       with 16 pF at 1.62 V and -40 C meets every row.
     - moderate
     - The three ``modulator`` runs use 4, 8 and 16 pF electrodes, each with
       the trim code nearest its target residual at that corner. The 16 pF run
       takes Cr = +0.9 pF, because code 31 cannot reach 0.9 pF above a 16 pF
       pair at the low MIM corner.
     - ``modulator`` at tt, ss_cold and ff_hot, in every sign-off run.
