int1_gain: first-integrator DC gain in switched-capacitor operation
* ============================================================================
* int1_gain.sp  first-integrator gain from output change over summing-node error
* ============================================================================
* int1 integrates 16 pF electrodes against trim code 31 with the loop closed,
* so its outputs stay in the range that the modulator gives them at this
* corner. int1_gain_post.py reads y1a - y1b and sa - sb at the end of phase 1
* of samples 1 to 10, splits the reads into thirds by output, and reports the
* lesser gain of the two chords between the thirds' means. The differences
* of sa - sb are a fraction of a mV, so this deck tightens reltol tenfold.

.include ../circuits/bias.spice
.include ../circuits/frontend.spice
.include ../circuits/int1.spice
.include ../circuits/int2.spice
.include ../circuits/quantizer.spice
.include ../build/logic/cdc_logic_mixed.spice
.include sensor.sp

.param vdd=1.8
.param t0=19.5u

* ----------------------------------------------------------------------------
* Supply, clock and control
* ----------------------------------------------------------------------------

Vsup   supply 0 pwl(0 0 1u {vdd})
Rsup   supply vdd 1
Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rclk   clk_src clk 50
Vrst   rst_src 0 pwl(0 0 3.05u 0 3.051u {vdd})
Rrst   rst_src rst_n 50
Vtrim  trim_src 0 pwl(0 0 1u {vdd})
Rtrim  trim_src trim_hi 50

* ----------------------------------------------------------------------------
* Converter blocks
* ----------------------------------------------------------------------------

XBIAS  vdd 0 ib1 ib2 ib3 vcm vcm3 vcm9 vqt bias
XLOG   vdd 0 clk rst_n 0 trim_hi trim_hi trim_hi trim_hi trim_hi trim_hi b
+      ph1 ph2 ph1d ph2d lclk rst xa xb e1u_n e1d e2u_n e2d
+      tca ta0 ta1 ta2 ta3 ta4 tha tcb tb0 tb1 tb2 tb3 tb4 thb fa fb
+      bs frame trim0 trim1 trim2 trim3 trim4 ready cdc_logic
XFE    vdd 0 e1 e2 sa sb vcm ph1 ph1d ph2 e1u_n e1d e2u_n e2d
+      tca ta0 ta1 ta2 ta3 ta4 tha tcb tb0 tb1 tb2 tb3 tb4 thb fa fb frontend
XINT1  vdd 0 sa sb y1a y1b ph1 ph2 rst xa xb ib1 vcm vcm3 vcm9 int1
XINT2  vdd 0 y1a y1b y2a y2b ph1 ph2 ph1d ph2d rst ib2 vcm3 vcm9 int2
XQ     vdd 0 y1a y1b y2a y2b ph1 ph2 lclk b ib3 vcm3 vqt quantizer
* wire load (estimate)
CWb    b     0     30f
Vint   vi 0 0
XSEN   e1 e2 vi sensor cs=16p

* ----------------------------------------------------------------------------
* Record
* ----------------------------------------------------------------------------

* differences as nodes, because ngspice saves no v(a,b) of saved nodes
Bsdiff sdiff 0 v=v(sa)-v(sb)
Bydiff ydiff 0 v=v(y1a)-v(y1b)

.options klu xtrtol=7 reltol=1e-4
.tran 2n {t0+10.7u} 0 20n
.meas tran frame_rise when v(frame)='vdd/2' rise=1

.control
set num_threads=1
save v(ph1d) v(frame) v(ydiff) v(sdiff)
run
wrdata int1_gain.txt v(ph1d) v(frame) v(ydiff) v(sdiff)
quit
.endc
.end
