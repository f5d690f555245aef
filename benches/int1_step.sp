int1_step: first-integrator step response, settling and capacitor exchange
* ============================================================================
* int1_step.sp  int1 overshoot, end-of-phase-2 error and exchange at full state
* ============================================================================
* XINT1 integrates 16 pF electrodes against trim code 31, the heaviest input
* load. Its settling is read in samples 0 (b = 1) and 1 (b = 0) as the part
* of the step that arrives after phase 2. Small differential steps (about
* 8 mV at the output) are injected into the summing nodes 75 ns into phase 1
* of sample 3, once its switching kicks have settled, and late in phase 2 of
* sample 4, and common-mode steps into the outputs 75 ns into phase 1 of
* sample 5 and in phase 2 of sample 6.
* XINT1X has no input. Test capacitors set it to the largest state, y1a and
* y1b 0.25 V either side of VDD/3, and its chopper is then toggled at the
* start of 20 samples. Its gate voltages and the charge lost per exchange
* are printed.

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
* RST_N rises at 3.05 us, between CLK edges, and sample k starts at t0 + k us,
* where sample 0 is the one with FRAME. b changes in tick 1, while the DAC
* tops sit on vcm.
Vb     b_src 0 pwl(0 0 {t0+0.3u} 0 {t0+0.301u} {vdd} {t0+1.3u} {vdd} {t0+1.301u} 0 {t0+2.3u} 0 {t0+2.301u} {vdd} {t0+3.3u} {vdd} {t0+3.301u} 0)
Rb     b_src b 50

* ----------------------------------------------------------------------------
* Integrator with its front end and loads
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

* The same chain without steps. Each step response is read as the difference
* of the two, which removes the sampling kicks of int2 and the quantizer.
XBIASR vdd 0 ib1r ib2r ib3r vcmr vcm3r vcm9r vqtr bias
XFER   vdd 0 e1r e2r sar sbr vcmr ph1 ph1d ph2 e1u_n e1d e2u_n e2d
+      tca ta0 ta1 ta2 ta3 ta4 tha tcb tb0 tb1 tb2 tb3 tb4 thb fa fb frontend
XINT1R vdd 0 sar sbr y1ar y1br ph1 ph2 rst xa xb ib1r vcmr vcm3r vcm9r int1
XINT2R vdd 0 y1ar y1br y2ar y2br ph1 ph2 ph1d ph2d rst ib2r vcm3r vcm9r int2
XQR    vdd 0 y1ar y1br y2ar y2br ph1 ph2 lclk bqr ib3r vcm3r vqtr quantizer
XSENR  e1r e2r vi sensor cs=16p

* differential steps into the summing nodes, 0.1 pF and 1 V
Vds    ds_src 0 pwl(0 0 {t0+3.2u} 0 {t0+3.201u} 1 {t0+4.8u} 1 {t0+4.801u} 0)
Rds    ds_src ds 50
Vdsn   dsn_src 0 pwl(0 0 {t0+3.2u} 0 {t0+3.201u} -1 {t0+4.8u} -1 {t0+4.801u} 0)
Rdsn   dsn_src dsn 50
Cdsa   ds  sa 0.1p
Cdsb   dsn sb 0.1p

* common-mode steps into the outputs, 0.1 pF and 1 V
Vcs    cs_src 0 pwl(0 0 {t0+5.2u} 0 {t0+5.201u} 1 {t0+6.8u} 1 {t0+6.801u} 0)
Rcs    cs_src cs 50
Ccsa   cs y1a 0.1p
Ccsb   cs y1b 0.1p

* ----------------------------------------------------------------------------
* Integrator for the exchange test, with its own loads
* ----------------------------------------------------------------------------

* exchange controls: break before make, 125 ns apart, from sample 3 to 22
Vxa    xa_src 0 pwl(0 {vdd}
+ {t0+3u} {vdd} {t0+3.001u} 0 {t0+4.125u} 0 {t0+4.126u} {vdd} {t0+5u} {vdd} {t0+5.001u} 0 {t0+6.125u} 0 {t0+6.126u} {vdd}
+ {t0+7u} {vdd} {t0+7.001u} 0 {t0+8.125u} 0 {t0+8.126u} {vdd} {t0+9u} {vdd} {t0+9.001u} 0 {t0+10.125u} 0 {t0+10.126u} {vdd}
+ {t0+11u} {vdd} {t0+11.001u} 0 {t0+12.125u} 0 {t0+12.126u} {vdd} {t0+13u} {vdd} {t0+13.001u} 0 {t0+14.125u} 0 {t0+14.126u} {vdd}
+ {t0+15u} {vdd} {t0+15.001u} 0 {t0+16.125u} 0 {t0+16.126u} {vdd} {t0+17u} {vdd} {t0+17.001u} 0 {t0+18.125u} 0 {t0+18.126u} {vdd}
+ {t0+19u} {vdd} {t0+19.001u} 0 {t0+20.125u} 0 {t0+20.126u} {vdd} {t0+21u} {vdd} {t0+21.001u} 0 {t0+22.125u} 0 {t0+22.126u} {vdd})
Rxa    xa_src xax 50
Vxb    xb_src 0 pwl(0 0
+ {t0+3.125u} 0 {t0+3.126u} {vdd} {t0+4u} {vdd} {t0+4.001u} 0 {t0+5.125u} 0 {t0+5.126u} {vdd} {t0+6u} {vdd} {t0+6.001u} 0
+ {t0+7.125u} 0 {t0+7.126u} {vdd} {t0+8u} {vdd} {t0+8.001u} 0 {t0+9.125u} 0 {t0+9.126u} {vdd} {t0+10u} {vdd} {t0+10.001u} 0
+ {t0+11.125u} 0 {t0+11.126u} {vdd} {t0+12u} {vdd} {t0+12.001u} 0 {t0+13.125u} 0 {t0+13.126u} {vdd} {t0+14u} {vdd} {t0+14.001u} 0
+ {t0+15.125u} 0 {t0+15.126u} {vdd} {t0+16u} {vdd} {t0+16.001u} 0 {t0+17.125u} 0 {t0+17.126u} {vdd} {t0+18u} {vdd} {t0+18.001u} 0
+ {t0+19.125u} 0 {t0+19.126u} {vdd} {t0+20u} {vdd} {t0+20.001u} 0 {t0+21.125u} 0 {t0+21.126u} {vdd} {t0+22u} {vdd} {t0+22.001u} 0)
Rxb    xb_src xbx 50

XINT1X vdd 0 sax sbx y1ax y1bx ph1 ph2 rst xax xbx ib1x vcm vcm3 vcm9 int1
XINT2X vdd 0 y1ax y1bx y2ax y2bx ph1 ph2 ph1d ph2d rst ib2x vcm3 vcm9 int2
XQX    vdd 0 y1ax y1bx y2ax y2bx ph1 ph2 lclk bqx ib3x vcm3 vqt quantizer
XBIASX vdd 0 ib1x ib2x ib3x vcmx vcm3x vcm9x vqtx bias

* preload: 5 pF and 1.25 V put 6.25 pC on each side in phase 1 of sample 1
Vpa    pa_src 0 pwl(0 0 {t0+1.1u} 0 {t0+1.2u} 1.25)
Rpa    pa_src pa 50
Vpb    pb_src 0 pwl(0 0 {t0+1.1u} 0 {t0+1.2u} -1.25)
Rpb    pb_src pb 50
Cpa    pa sax 5p
Cpb    pb sbx 5p

* measured quantities as nodes, because ngspice saves no par() expression
Bydiff  ydiff     0 v=v(y1a)-v(y1b)
Bstep   dstep     0 v=v(y1a)-v(y1b)-v(y1ar)+v(y1br)
Bcstep  cstep     0 v=(v(y1a)+v(y1b)-v(y1ar)-v(y1br))/2
Byxdiff yxdiff    0 v=v(y1ax)-v(y1bx)
Bglow   gate_low  0 v=min(v(xint1x.ga),v(xint1x.gb))
Bghigh  gate_high 0 v=max(v(xint1x.ga),v(xint1x.gb))
Byxlow  yx_low    0 v=min(v(y1ax),v(y1bx))
Byxhigh yx_high   0 v=max(v(y1ax),v(y1bx))

.options klu xtrtol=7
.tran 2n {t0+23.6u} 0 20n

* ----------------------------------------------------------------------------
* Settling at the end of phase 2
* ----------------------------------------------------------------------------

* The previous sample's phase 2 ends a few ns after t0, so the phase-2 reads
* start their count 0.1 us later.
.meas tran ys0  find v(ydiff) when v(ph1d)='vdd/2' fall=1 td={t0}
.meas tran yp0  find v(ydiff) when v(ph2)='vdd/2'  fall=1 td={t0+0.1u}
.meas tran ys1  find v(ydiff) when v(ph1d)='vdd/2' fall=2 td={t0}
.meas tran yp1  find v(ydiff) when v(ph2)='vdd/2'  fall=2 td={t0+0.1u}
.meas tran ys2  find v(ydiff) when v(ph1d)='vdd/2' fall=3 td={t0}
.meas tran settle_b1_pct param='100*abs((ys1-yp0)/(ys1-ys0))'
.meas tran settle_b0_pct param='100*abs((ys2-yp1)/(ys2-ys1))'

* ----------------------------------------------------------------------------
* Differential steps
* ----------------------------------------------------------------------------

.meas tran dp_before find v(dstep) at={t0+3.19u}
.meas tran dp_max    max  v(dstep) from={t0+3.2u} to={t0+3.45u}
.meas tran dp_min    min  v(dstep) from={t0+3.2u} to={t0+3.45u}
.meas tran dp_final  find v(dstep) at={t0+3.47u}
.meas tran dp_sign param='(dp_final-dp_before)/abs(dp_final-dp_before)'
.meas tran dp_overshoot_pct param='100*max(0.5*(1+dp_sign)*(dp_max-dp_final)+0.5*(1-dp_sign)*(dp_final-dp_min),0)/abs(dp_final-dp_before)'

.meas tran dq_before find v(dstep) at={t0+4.79u}
.meas tran dq_max    max  v(dstep) from={t0+4.8u} to={t0+4.98u}
.meas tran dq_min    min  v(dstep) from={t0+4.8u} to={t0+4.98u}
.meas tran dq_final  find v(dstep) at={t0+4.985u}
.meas tran dq_sign param='(dq_final-dq_before)/abs(dq_final-dq_before)'
.meas tran dq_overshoot_pct param='100*max(0.5*(1+dq_sign)*(dq_max-dq_final)+0.5*(1-dq_sign)*(dq_final-dq_min),0)/abs(dq_final-dq_before)'

* ----------------------------------------------------------------------------
* Common-mode steps
* ----------------------------------------------------------------------------

* The common-mode feedback takes the step back out, so the overshoot is read
* against the peak excursion: how far the output swings past its start.
.meas tran cp_before find v(cstep) at={t0+5.19u}
.meas tran cp_max    max  v(cstep) from={t0+5.2u} to={t0+5.45u}
.meas tran cp_min    min  v(cstep) from={t0+5.2u} to={t0+5.45u}
.meas tran cp_overshoot_pct param='100*max(cp_before-cp_min,0)/abs(cp_max-cp_before)'

.meas tran cq_before find v(cstep) at={t0+6.79u}
.meas tran cq_max    max  v(cstep) from={t0+6.8u} to={t0+6.98u}
.meas tran cq_min    min  v(cstep) from={t0+6.8u} to={t0+6.98u}
.meas tran cq_overshoot_pct param='100*max(cq_max-cq_before,0)/abs(cq_min-cq_before)'

.meas tran overshoot_pct param='max(max(dp_overshoot_pct,dq_overshoot_pct),max(cp_overshoot_pct,cq_overshoot_pct))'

* ----------------------------------------------------------------------------
* Exchange at the largest state
* ----------------------------------------------------------------------------

.meas tran yx_before find v(yxdiff) at={t0+2.9u}
.meas tran yx_after  find v(yxdiff) at={t0+22.9u}
.meas tran exchange_loss_fc param='abs(yx_after-yx_before)/2*25e-12/20*1e15'
.meas tran gate_min_v min v(gate_low) from={t0+2.9u} to={t0+23u}
.meas tran gate_max_v max v(gate_high) from={t0+2.9u} to={t0+23u}
.meas tran y1x_low_v  min v(yx_low) from={t0+2.9u} to={t0+23u}
.meas tran y1x_high_v max v(yx_high) from={t0+2.9u} to={t0+23u}

.control
set num_threads=1
save v(ph1d) v(ph2) v(ydiff) v(dstep) v(cstep) v(yxdiff) v(gate_low) v(gate_high) v(yx_low) v(yx_high)
run
quit
.endc
.end
