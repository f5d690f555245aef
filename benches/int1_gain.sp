int1_gain: first-integrator DC gain in switched-capacitor operation
* ============================================================================
* int1_gain.sp  first-integrator gain from output step over summing-node error
* ============================================================================
* int1 integrates with 16 pF electrodes and trim code 31. b = 1 in the first
* sample moves y1a up and y1b down by about 0.22 V, then b = 0 walks them back
* by about 65 mV a sample to the other edge of the +-0.25 V range. The gain is
* the change of y1a - y1b over the change of sa - sb across three chords of
* that range, both read at the end of phase 1, and the least is reported.
* RST_N rises at 3.05 us, between CLK edges, and sample 0, the one with
* FRAME, starts at t0 = 19.5 us. The differences of sa - sb are about 0.2 mV, so this deck
* tightens reltol tenfold.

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
* b changes in tick 1, while the DAC tops sit on vcm
Vb     b_src 0 pwl(0 0 {t0+0.3u} 0 {t0+0.301u} {vdd} {t0+1.3u} {vdd} {t0+1.301u} 0)
Rb     b_src b 50

* ----------------------------------------------------------------------------
* Converter blocks, with the quantizer's own decision left unused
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
XQ     vdd 0 y1a y1b y2a y2b ph1 ph2 lclk bq ib3 vcm3 vqt quantizer
Vint   vi 0 0
XSEN   e1 e2 vi sensor cs=16p

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------

* differences as nodes, because ngspice saves no v(a,b) of saved nodes
Bsdiff sdiff 0 v=v(sa)-v(sb)
Bydiff ydiff 0 v=v(y1a)-v(y1b)

.options klu xtrtol=7 reltol=1e-4
.tran 2n {t0+9.2u} 0 20n

.meas tran e0 find v(sdiff)   when v(ph1d)='vdd/2' fall=1 td={t0}
.meas tran y0 find v(ydiff) when v(ph1d)='vdd/2' fall=1 td={t0}
.meas tran e1 find v(sdiff)   when v(ph1d)='vdd/2' fall=2 td={t0}
.meas tran y1 find v(ydiff) when v(ph1d)='vdd/2' fall=2 td={t0}
.meas tran e4 find v(sdiff)   when v(ph1d)='vdd/2' fall=5 td={t0}
.meas tran y4 find v(ydiff) when v(ph1d)='vdd/2' fall=5 td={t0}
.meas tran e8 find v(sdiff)   when v(ph1d)='vdd/2' fall=9 td={t0}
.meas tran y8 find v(ydiff) when v(ph1d)='vdd/2' fall=9 td={t0}

.meas tran gain_top    param='abs((y1-y0)/(e1-e0))'
.meas tran gain_middle param='abs((y4-y1)/(e4-e1))'
.meas tran gain_bottom param='abs((y8-y4)/(e8-e4))'
.meas tran gain_db     param='20*log10(min(min(gain_top,gain_middle),gain_bottom))'

.control
set num_threads=1
save v(sdiff) v(ydiff) v(ph1d)
run
quit
.endc
.end
