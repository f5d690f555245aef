model_dac: front-end DAC capacitances for the model
* ============================================================================
* model_dac.sp  front-end DAC capacitances from the top-plate charge
* ============================================================================
* Filled by model_params.py. Phase 2 is held, so the tops of each side sit on
* their summing node, which a VDD/3 source holds through 100 ohm, and the
* island is open. For each setting of th and the trim bits, made while the
* plates are down, pa and pb rise and fall once through the front end's own
* drivers. fa and fb then do the same. A meter on each summing node reads
* the top-plate charge.

.include "@HEADER@"
.include "@NETLIST@"

* ----------------------------------------------------------------------------
* Supply, tap level and controls
* ----------------------------------------------------------------------------

Vsup   vdd   0 {vdd}
Vthird third 0 {vdd/3}

@CONTROLS@

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

* electrodes and tap on VDD/3 so that no open switch leaks into a top
XFE    vdd 0 third third sa sb third 0 vdd 0 vdd 0 vdd 0
+      p p f f t0 t1 t2 t3 t4 th frontend

* ----------------------------------------------------------------------------
* Summing nodes and charge meters
* ----------------------------------------------------------------------------

* Each meter integrates the current that leaves its summing node on 1 pF,
* so 1 V reads 1 pC. It starts at 0 V because the leakage of the operating
* point would otherwise charge it to kilovolts.
Rsa    third ma 100
Vma    sa    ma 0
Fqa    0     qa Vma 1
Cqa    qa    0  1p
Rqa    qa    0  1T
Rsb    third mb 100
Vmb    sb    mb 0
Fqb    0     qb Vmb 1
Cqb    qb    0  1p
Rqb    qb    0  1T
.ic v(qa)=0 v(qb)=0

.tran 0.2n @END@ 0 1n

@READS@

.control
set num_threads=1
save v(qa) v(qb)
run
quit
.endc
.end
