int1_step: first-integrator settling, step response and exchange
* ============================================================================
* int1_step.sp  int1 settling, overshoot and exchange with bench phases
* ============================================================================
* XDUT and XREF receive the same charge steps from a 30 pF island per side,
* the heaviest summing-node load. The charge left on an island when phase 2
* opens is lost, so the settling error of a step is XDUT's summing-node
* difference at the end of phase 2, less its value once the loop has settled
* in the next phase 1, over the plate step. Only XDUT takes the small steps,
* and their responses are read as the difference of the two integrators,
* which removes the switching kicks. Samples 10 and 11 change the chopper
* state with the outputs at the top of their window.

.include ../circuits/bias.spice
.include ../circuits/int1.spice
.include int1_loads.sp

.param vdd=1.8
.param d='vdd < 1.7 ? 6n : (vdd < 1.9 ? 3.5n : 2.5n)'
.param t0=11u

* Plate steps of samples 1 to 4 and 9 on MIM islands of about 30 pF, so the
* charge follows the capacitance corner as Cint does. v1 and v2 take the
* outputs to the top of their window, 0.25 V from VDD/3 (v1 + v2 = 0.25 V
* times Cint over the island, 24.96 over 30), v2 is the largest phase-2
* charge, 5 pC per side at tt, and v9 takes the outputs there again for the
* exchange.
.param vtop=0.208 v2=0.1667 v1='vtop-v2' v3=-0.1667 v4=0.0333 v9='vtop-v1-v4'

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------

Vsup   supply 0 pwl(0 0 0.5u {vdd})
Rsup   supply vdd 1
Vidut  vdd vdd_dut 0
Viref  vdd vdd_ref 0

* Each integrator takes ib1, vr3 and the ladder taps from its own bias block.
XBIAS  vdd 0 ibd ib2 ib3 vr3 vcm3 vcm9 vqt bias
XBIASR vdd 0 ibr ib2r ib3r vr3r vcm3r vcm9r vqtr bias
XLD2   ib2  ib2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD3   ib3  ib3  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD2R  ib2r ib2r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD3R  ib3r ib3r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* Islands
* ----------------------------------------------------------------------------
* Each side's electrodes and DAC top plates form one island, tied to the tap
* in phase 1 and to the summing node in phase 2. Its bottom plate moves with
* pl, from 500 + 3d to 1125 + 3d ns of a sample, so it carries the charge of
* that sample into phase 2.

.param tr1='t0+1.5u+3*d'  tf1='t0+2.125u+3*d'
.param tr2='t0+2.5u+3*d'  tf2='t0+3.125u+3*d'
.param tr3='t0+3.5u+3*d'  tf3='t0+4.125u+3*d'
.param tr4='t0+4.5u+3*d'  tf4='t0+5.125u+3*d'
.param tr9='t0+9.5u+3*d'  tf9='t0+10.125u+3*d'
Vpla   pla_src 0 pwl(0 0
+ {tr1} 0 {tr1+2n} {v1} {tf1} {v1} {tf1+2n} 0
+ {tr2} 0 {tr2+2n} {v2} {tf2} {v2} {tf2+2n} 0
+ {tr3} 0 {tr3+2n} {v3} {tf3} {v3} {tf3+2n} 0
+ {tr4} 0 {tr4+2n} {v4} {tf4} {v4} {tf4+2n} 0
+ {tr9} 0 {tr9+2n} {v9} {tf9} {v9} {tf9+2n} 0)
Rpla   pla_src pla 50
Epla   plb_src 0 pla_src 0 -1
Rplb   plb_src plb 50

XISA   0 sa  pla vr3  ph1 ph2 island
XISB   0 sb  plb vr3  ph1 ph2 island
XISAR  0 sar pla vr3r ph1 ph2 island
XISBR  0 sbr plb vr3r ph1 ph2 island

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

XLA    0 y1a  ph1 ph2 ph1d ph2d vcm3 vcm9 loads
XLB    0 y1b  ph1 ph2 ph1d ph2d vcm3 vcm9 loads
XLAR   0 y1ar ph1 ph2 ph1d ph2d vcm3r vcm9r loads
XLBR   0 y1br ph1 ph2 ph1d ph2d vcm3r vcm9r loads

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

XDUT   vdd_dut 0 sa  sb  y1a  y1b  ph1 ph2 rst xa xb ibd vr3 vcm3 vcm9 int1
XREF   vdd_ref 0 sar sbr y1ar y1br ph1 ph2 rst xa xb ibr vr3r vcm3r vcm9r int1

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
.meas tran err_up_pct   param='100*abs((s2e-s2h)/(2*v2))'
.meas tran err_down_pct param='100*abs((s3e-s3h)/(2*v3))'
.meas tran settle_large_pct param='max(err_up_pct,err_down_pct)'
.meas tran settle_small_pct param='100*abs((s4e-s4h)/(2*v4))'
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
