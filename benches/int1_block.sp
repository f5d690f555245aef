int1_block: first integrator alone in switched-capacitor operation
* ============================================================================
* int1_block.sp  int1 settling, overshoot and exchange with bench phases
* ============================================================================
* XDUT and XREF receive the same charge steps from a 30 pF island per side,
* the heaviest summing-node load. The charge left on an island when phase 2
* opens is lost, so the settling error of a step is XDUT's summing-node
* difference at the end of phase 2, less its value once the loop has settled
* in the next phase 1, over the plate step. Only XDUT takes the small steps,
* and their responses are read as the difference of the two integrators,
* which removes the switching kicks. Samples 10 and 11 change the chopper
* state with the outputs at the top of their window.

.include ../circuits/int1.spice

.param vdd=1.8
.param d='vdd < 1.7 ? 6n : (vdd < 1.9 ? 3.5n : 2.5n)'
.param ibias='vdd < 1.7 ? 6.4u : (vdd < 1.9 ? 10u : 14.2u)'
.param t0=11u
.param cisl=30p

* Charge per side delivered in samples 1 to 4 and 9. q1 and q2 take the
* outputs to the top of their window, 0.25 V from VDD/3 with the corner's
* Cint, and q9 takes them there again for the exchange.
.param cint='24.96p*(vdd < 1.7 ? 1.115 : (vdd < 1.9 ? 1 : 0.89))'
.param q1='0.25*cint-5p' q2=5p q3=-5p q4=1p q9='0.25*cint-q1-q4'

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------

Vsup   supply 0 pwl(0 0 0.5u {vdd})
Rsup   supply vdd 1
Vidut  vdd vdd_dut 0
Viref  vdd vdd_ref 0

* buffered VDD/3 tap
Vr3    vr3_src 0 {vdd/3}
Rr3    vr3_src vr3 20

* ladder taps with their own impedance (67.5 and 30 kOhm at tt) and decoupling
Vc3    vcm3_src 0 {vdd/3}
Rc3    vcm3_src vcm3 67.5k
Cc3    vcm3 0 5.4p
Vc9    vcm9_src 0 {vdd/9}
Rc9    vcm9_src vcm9 30k
Cc9    vcm9 0 5.4p

* ib as the bias block gives it at tt and ff_hot (10 and 14.2 uA), and
* 6.4 uA at ss_cold, below the block's own 7.1 uA, as a margin
Ibd    ibd 0 {ibias}
Ibr    ibr 0 {ibias}

* ----------------------------------------------------------------------------
* Phases through kit-cell drivers
* ----------------------------------------------------------------------------

Vph1   a_ph1  0 pulse(0 {vdd} 125n 1n 1n 374n 1u)
Vph1d  a_ph1d 0 pulse(0 {vdd} {125n+d} 1n 1n 374n 1u)
Vph2   a_ph2  0 pulse(0 {vdd} 625n 1n 1n 374n 1u)
Vph2d  a_ph2d 0 pulse(0 {vdd} {625n+d} 1n 1n 374n 1u)
* reset in phase 1 of the ten warm-up samples and of sample 0
Brst   a_rst  0 v='time < t0 + 0.6u ? v(a_ph1) : 0'
* chopper state changes at 125 ns of samples 10 and 11, break before make
Vxa    a_xa 0 pwl(0 {vdd} {t0+10.125u} {vdd} {t0+10.126u} 0 {t0+11.125u+d} 0 {t0+11.126u+d} {vdd})
Vxb    a_xb 0 pwl(0 0 {t0+10.125u+d} 0 {t0+10.126u+d} {vdd} {t0+11.125u} {vdd} {t0+11.126u} 0)

XBph1  a_ph1  0 0 vdd vdd ph1  sky130_fd_sc_hd__buf_2
XBph1d a_ph1d 0 0 vdd vdd ph1d sky130_fd_sc_hd__buf_2
XBph2  a_ph2  0 0 vdd vdd ph2  sky130_fd_sc_hd__buf_2
XBph2d a_ph2d 0 0 vdd vdd ph2d sky130_fd_sc_hd__buf_2
XBrst  a_rst  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2
XBxa   a_xa   0 0 vdd vdd xa   sky130_fd_sc_hd__buf_2
XBxb   a_xb   0 0 vdd vdd xb   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Island and its switches
* ----------------------------------------------------------------------------
* Each side's electrodes and DAC top plates form one island, tied to the tap
* in phase 1 and to the summing node in phase 2. Its bottom plate moves with
* pl, from 500 + 3d to 1125 + 3d ns of a sample, so it carries the charge of
* that sample into phase 2.

.subckt island VSS sum plate vr3 ph1 ph2 cisl=30p
Cisl  top   plate {cisl}
XS1   top   ph1   vr3   VSS  sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XS2   top   ph2   sum   VSS  sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends island

.param tr1='t0+1.5u+3*d'  tf1='t0+2.125u+3*d'
.param tr2='t0+2.5u+3*d'  tf2='t0+3.125u+3*d'
.param tr3='t0+3.5u+3*d'  tf3='t0+4.125u+3*d'
.param tr4='t0+4.5u+3*d'  tf4='t0+5.125u+3*d'
.param tr9='t0+9.5u+3*d'  tf9='t0+10.125u+3*d'
Vpla   pla_src 0 pwl(0 0
+ {tr1} 0 {tr1+2n} {q1/cisl} {tf1} {q1/cisl} {tf1+2n} 0
+ {tr2} 0 {tr2+2n} {q2/cisl} {tf2} {q2/cisl} {tf2+2n} 0
+ {tr3} 0 {tr3+2n} {q3/cisl} {tf3} {q3/cisl} {tf3+2n} 0
+ {tr4} 0 {tr4+2n} {q4/cisl} {tf4} {q4/cisl} {tf4+2n} 0
+ {tr9} 0 {tr9+2n} {q9/cisl} {tf9} {q9/cisl} {tf9+2n} 0)
Rpla   pla_src pla 50
Epla   plb_src 0 pla_src 0 -1
Rplb   plb_src plb 50

XISA   0 sa  pla vr3 ph1 ph2 island cisl={cisl}
XISB   0 sb  plb vr3 ph1 ph2 island cisl={cisl}
XISAR  0 sar pla vr3 ph1 ph2 island cisl={cisl}
XISBR  0 sbr plb vr3 ph1 ph2 island cisl={cisl}

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* int2 samples each output on 0.6 pF in phase 1 and returns the plate to
* vcm3 in phase 2; the quantizer's a1 plates take 0.3 pF in phase 1.

.subckt loads VSS y ph1 ph2 ph1d ph2d vcm3 vcm9
XS1   y     ph1d  p2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2   p2    ph2d  vcm3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
C2    p2    vcm9  0.6p
XS3   y     ph1   pq    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4   pq    ph2   vcm3  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cq    pq    vcm3  0.3p
.ends loads

XLA    0 y1a  ph1 ph2 ph1d ph2d vcm3 vcm9 loads
XLB    0 y1b  ph1 ph2 ph1d ph2d vcm3 vcm9 loads
XLAR   0 y1ar ph1 ph2 ph1d ph2d vcm3 vcm9 loads
XLBR   0 y1br ph1 ph2 ph1d ph2d vcm3 vcm9 loads

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

XDUT   vdd_dut 0 sa  sb  y1a  y1b  ph1 ph2 rst xa xb ibd vr3 vcm3 vcm9 int1
XREF   vdd_ref 0 sar sbr y1ar y1br ph1 ph2 rst xa xb ibr vr3 vcm3 vcm9 int1

* small differential steps into the summing nodes, 0.1 pF and 1 V, 75 ns
* into phase 1 of sample 5 and phase 2 of sample 6
Vds    ds_src 0 pwl(0 0 {t0+5.2u} 0 {t0+5.201u} 1 {t0+6.7u} 1 {t0+6.701u} 0)
Rds    ds_src ds 50
Eds    dsn 0 ds 0 -1
Cdsa   ds  sa 0.1p
Cdsb   dsn sb 0.1p

* common-mode steps into the outputs, 0.1 pF and 1 V, in samples 7 and 8
Vcs    cs_src 0 pwl(0 0 {t0+7.2u} 0 {t0+7.201u} 1 {t0+8.7u} 1 {t0+8.701u} 0)
Rcs    cs_src cs 50
Ccsa   cs y1a 0.1p
Ccsb   cs y1b 0.1p

* ----------------------------------------------------------------------------
* Records
* ----------------------------------------------------------------------------

* differences as nodes, because ngspice saves no v(a,b) of saved nodes
Bsd    sd    0 v='v(sa)-v(sb)'
Byd    yd    0 v='v(y1a)-v(y1b)-v(y1ar)+v(y1br)'
Byc    yc    0 v='(v(y1a)+v(y1b)-v(y1ar)-v(y1br))/2'
By     ydut  0 v='v(y1a)-v(y1b)'
Bghi   ghigh 0 v='max(v(xdut.ga),v(xdut.gb))'
Bglo   glow  0 v='min(v(xdut.ga),v(xdut.gb))'
Byhi   yhigh 0 v='max(v(y1a),v(y1b))'

.options reltol=1e-4 vntol=1e-7
.tran 1n {t0+12u} 0 5n

* ----------------------------------------------------------------------------
* Settling at the end of phase 2
* ----------------------------------------------------------------------------
* Reads fall 1 ns before the phase edges leave their sources.

.meas tran s2e find v(sd) at={t0+2.999u}
.meas tran s2h find v(sd) at={t0+3.499u}
.meas tran s3e find v(sd) at={t0+3.999u}
.meas tran s3h find v(sd) at={t0+4.499u}
.meas tran s4e find v(sd) at={t0+4.999u}
.meas tran s4h find v(sd) at={t0+5.499u}
.meas tran err_up_pct   param='100*abs((s2e-s2h)/(2*q2/cisl))'
.meas tran err_down_pct param='100*abs((s3e-s3h)/(2*q3/cisl))'
.meas tran settle_large_pct param='max(err_up_pct,err_down_pct)'
.meas tran settle_small_pct param='100*abs((s4e-s4h)/(2*q4/cisl))'
.meas tran y_top_v max v(yhigh) from={t0+2.6u} to={t0+3u}

* ----------------------------------------------------------------------------
* Differential steps
* ----------------------------------------------------------------------------

.meas tran dp_before find v(yd) at={t0+5.19u}
.meas tran dp_max    max  v(yd) from={t0+5.2u} to={t0+5.45u}
.meas tran dp_min    min  v(yd) from={t0+5.2u} to={t0+5.45u}
.meas tran dp_final  find v(yd) at={t0+5.47u}
.meas tran dp_sign param='(dp_final-dp_before)/abs(dp_final-dp_before)'
.meas tran dp_overshoot_pct param='100*max(0.5*(1+dp_sign)*(dp_max-dp_final)+0.5*(1-dp_sign)*(dp_final-dp_min),0)/abs(dp_final-dp_before)'

.meas tran dq_before find v(yd) at={t0+6.69u}
.meas tran dq_max    max  v(yd) from={t0+6.7u} to={t0+6.95u}
.meas tran dq_min    min  v(yd) from={t0+6.7u} to={t0+6.95u}
.meas tran dq_final  find v(yd) at={t0+6.97u}
.meas tran dq_sign param='(dq_final-dq_before)/abs(dq_final-dq_before)'
.meas tran dq_overshoot_pct param='100*max(0.5*(1+dq_sign)*(dq_max-dq_final)+0.5*(1-dq_sign)*(dq_final-dq_min),0)/abs(dq_final-dq_before)'

* ----------------------------------------------------------------------------
* Common-mode steps
* ----------------------------------------------------------------------------
* The common-mode feedback takes the step back out, so the overshoot is read
* against the peak excursion: how far the output swings past its start.

.meas tran cp_before find v(yc) at={t0+7.19u}
.meas tran cp_max    max  v(yc) from={t0+7.2u} to={t0+7.45u}
.meas tran cp_min    min  v(yc) from={t0+7.2u} to={t0+7.45u}
.meas tran cp_overshoot_pct param='100*max(cp_before-cp_min,0)/abs(cp_max-cp_before)'

.meas tran cq_before find v(yc) at={t0+8.69u}
.meas tran cq_max    max  v(yc) from={t0+8.7u} to={t0+8.95u}
.meas tran cq_min    min  v(yc) from={t0+8.7u} to={t0+8.95u}
.meas tran cq_overshoot_pct param='100*max(cq_max-cq_before,0)/abs(cq_min-cq_before)'

.meas tran overshoot_pct param='max(max(dp_overshoot_pct,dq_overshoot_pct),max(cp_overshoot_pct,cq_overshoot_pct))'

* ----------------------------------------------------------------------------
* Exchange at the top of the output window
* ----------------------------------------------------------------------------

.meas tran yx0 find v(ydut) at={t0+10.1u}
.meas tran yx1 find v(ydut) at={t0+10.499u}
.meas tran yx2 find v(ydut) at={t0+11.499u}
.meas tran exchange_step_mv param='1000*max(abs(yx1-yx0),abs(yx2-yx1))'
.meas tran exchange_gate_min_v min v(glow)  from={t0+10.1u} to={t0+11.9u}
.meas tran exchange_gate_max_v max v(ghigh) from={t0+10.1u} to={t0+11.9u}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

.meas tran idd_ua_avg avg i(Vidut) from={t0+4u} to={t0+5u}
.meas tran idd_ua param='1e6*idd_ua_avg'

.control
set num_threads=1
save v(sd) v(yd) v(yc) v(ydut) v(ghigh) v(glow) v(yhigh) i(Vidut)
run
quit
.endc
.end
