.. ============================================================================
.. model.rst  real-number model of the modulator
.. ============================================================================

=========================
CDC Real-Number Model
=========================

1. Design
=========

The model (model/cdc_model.sv) replaces the front end, int1, int2 and the
quantizer with their sampled equations and runs in Icarus beside the
unchanged cdc_logic, which supplies the phases, the chopper, the reset, the
trim code and BS. It keeps the differential mode only, one sample at a time,
so side b of every node holds the negative of side a.

At the end of phase 2 summing node a receives

    q = (1 - settle1) · [ s·((Cx' − Ct)·VDD ± Cfb·VDD) + q_i + Ci·Vos/2 + q_n ]

where s is the chopper state (+1 while xa is high), the feedback sign is
minus when bs is high and Cx' = Cs1·Cs2/(Cs1 + Cs2) + Cp/2. The trim
capacitance is

    Ct = C0 + Cfb + n·Cu,   n·Cu = Σ n_k·Cbit_k,   C0 = C0h (th high) or C0l (th low)

where n_k are the bits of the trim code. C0h, C0l, Cbit_k and Cfb are the
charges that the front end's own controls move on its top plates, over VDD,
so the search cell is exactly what th switches and a trim bit is what its
control delivers. The interferer charge is

    q_i = (Cs1 − Cs2) / (2·(Cs1 + Cs2 + Cip)) · Cip · (Vi(t2) − Vi(t1))

with t1 at the end of phase 1, when the excitation switches release the
electrodes, and t2 at the end of phase 2. Ci = 2·Cx + Cp + C0 + n·Cu +
2·Cfb is the capacitance that one summing node charges, which sets the
charge that the OTA1 offset Vos draws and int1's feedback factor. q_n is
white, with independent normal parts noise_q and ktc_q.

Cint_a takes q while xa is high and −q otherwise, and Cint_b the opposite,
so each capacitor collects the signal with one sign while the interferer and
the offset alternate. With r = Ci/Cint and A = gain1 each charge follows

    Q[n] = Q[n−1]·(1 + 1/A) / (1 + (1 + r)/A) + q / (1 + (1 + r)/A).

y1a is Q_a/Cint plus s·Vos/2, because Cint_a's summing end follows the
node it sits on. int2 adds k2 times the y1 that it sampled in phase 1. The
latch fires on the rising edge of lclk and decides

    b = a1·(y1a − y1b) + a2·(y2a − y2b) + q_offset > 0.

The reset (rst, in phase 1) clears both integrators. At balance the mean
of b is 1/2 + (Cx' − Ct)/(2·Cfb), as in the transfer function.

2. Parameters
=============

The parameters are read at time zero from the file named by ``+params``,
one ``name value`` line each in SI units, with ``#`` for comments. A missing,
repeated, unknown or unreadable parameter stops the simulation. They are
listed in the following table.

============  ======  ======================================================
Name          Unit    Meaning
============  ======  ======================================================
vdd           V       Supply
c0_high       F       C0h, fixed trim capacitor with the search cell in (th high)
c0_low        F       C0l, fixed trim capacitor with the search cell out (th low)
cfb           F       Cfb, half of the feedback plate
cbit0 … 4     F       Cbit_k, capacitance that trim bit k adds
cp            F       Grounded capacitance of one electrode node
cint          F       Cint_a and Cint_b, each
k2                    int2 gain C2s/C2i
a1, a2                Feedforward weights at the quantizer sum
gain1                 int1 DC gain, linear
settle1               Fraction of a sample's charge unsettled at the end of phase 2
q_offset      V       Quantizer offset at its summed input
noise_q       C       rms per sample into one summing node, OTA1 and switches (.noise)
ktc_q         C       rms per sample into one summing node, kT/C estimate
ota_offset    V       OTA1 differential input offset
============  ======  ======================================================

Charges are differential charges per side, on the same footing as
(Cx' − Ct)·VDD, so a charge noise q_n is σ = q_n/VDD of input capacitance
per sample. A DAC value may be zero or negative where a cell is miswired,
and only Cfb must be positive. tests/cases/model_typical.txt holds typical
values from the unit counts of the netlist (Cu = 0.235 pF), the noise budget
of the architecture (Section 5) and zero offsets.

The model bench measures the DAC values on the front end alone at each
corner. Phase 2 is held, the island is open, and each side's summing node is
held at VDD/3 by a source through 100 Ω. For each setting of th and the trim
bits, made with the plates down, pa and pb rise and fall once through the
front end's drivers, and fa and fb then do the same. A meter on each summing
node reads the charge, and half the difference of rise and fall, over VDD,
is the capacitance, with any steady leakage taken out. The settings are
listed below.

=============  ==========================  ====================
Setting        Static controls             Gives
=============  ==========================  ====================
1              all low                     C0l
2              th                          C0h
3 to 7         th and t_k                  C0h + Cbit_k
8              all low, fa and fb move     2·Cfb
=============  ==========================  ====================

Each edge must settle to 1 fC in its last 50 ns, and each fall must return
its rise within 2 %. The model takes the mean of the two sides, and the
bench prints each side. The run costs about 6 CPU-seconds.

3. Testbench
============

model/model_tb.sv runs a 4 MHz CLK, releases RST_N after three cycles,
loads the trim code through TRIM_LD during the warm-up, or starts the
search with CAL, and records one line a sample from the first FRAME. Its
plusargs are listed below. Every one of them is required unless marked.

==================  =========================================================
Plusarg             Meaning
==================  =========================================================
+params=FILE        Parameter file
+out=FILE           Record
+samples=N          Samples to record, from the first FRAME
+trim=N             Trim code, 0 to 31 (not with +cal)
+cal                Run the trim search and record its code
+states             Also record y1a, y1b, y2a, y2b (optional)
+cs1=, +cs2=        Electrodes, F
+cip=, +vi=         Interferer coupling (F) and amplitude (V)
+fi=, +phase=       Interferer frequency (Hz) and phase at time zero (rad)
+noise=, +seed=     Noise on (1) or off (0), and its seed
==================  =========================================================

The record holds ``s BS FRAME`` for each sample (with the four states when
asked), ``t CODE`` after a search and ``e COUNT`` at the end. A line is
written 1 ns after phase 2 ends, when BS holds the sample's decision and the
integrators its charge.

4. Figures
==========

cdc/model.py runs the testbench and decimates each conversion with CoI2.
A result is Cr = (CoI2 mean − 1/2)·2·Cfb. The trim figures take the
residual against Ct with th high, from the same DAC values as the model. The interferer and offset errors
lie far below one CoI2 step (about 8 aF), which a single noise-free
conversion cannot show, so those two figures also add the residue of the
last sample, Cint·(y1a + y2a/k2)/(ΣwVDD), to the result. The figures at the
typical parameters (``make model``, single runs) are listed below.

==============================  ======================  ================================
Figure                          Typical                 Run
==============================  ======================  ================================
noise_af                        14.3 aF                 100 conversions, 8 pF, noise on
rejection_db                    143.8 dB                8 phases, 8 pF, noise off
Shift by 3 mV of OTA1 offset    0.05 aF                 4 inputs, noise off
Mean against ideal              within 0.0003           1000 samples, Cr = ±0.9 pF
int1 peak per side              0.243 V at ±1.0 pF      Cr from −1.2 to +1.2 pF
int2 peak per side              0.168 V at +1.2 pF      Cr from −1.2 to +1.2 pF
trim_yield_pct                  100 % (worst 156 fF)    200 baselines
Code at Ct(n) + 0.3·Cu          n                       n = 4, 15, 27
Code at Ct(n) + 0.7·Cu          n + 1                   n = 4, 15, 27
==============================  ======================  ================================

The rejection is higher than the plan's estimate because only the change of
the interferer across phase 2 and the gap before it is integrated, about
−46 dB of its amplitude at 1.5 kHz. A run of 1000 samples costs about
0.6 CPU-seconds, of which the lag chains of the logic take about 8 %, and
``make model`` takes about 130 CPU-seconds, half of it in the noise run.

5. Limits
=========

The DAC values are settled charges, and their settling is part of settle1.
The model has no slewing (settle1 scales every charge alike), no int2 gain
error beyond k2, no quantizer noise or hysteresis, no common mode and no
leakage. The interferer charge that arrives while the island floats is
counted with phase 2.
