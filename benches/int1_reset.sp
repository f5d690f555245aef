int1_reset: first-integrator reset from its largest state
* ============================================================================
* int1_reset.sp  int1 state left after one reset phase
* ============================================================================
* Samples 1 and 2 charge XDUT through a 30 pF island per side until its
* outputs sit 0.25 V either side of VDD/3. Sample 3 is a reset sample: rst is
* high for its phase 1 alone, and the residual is read in the gap that
* follows, and again after a phase 2 with no input.

.include ../circuits/bias.spice
.include ../circuits/int1.spice
.include int1_loads.sp

.param vdd=1.8
.param d='vdd < 1.7 ? 6n : (vdd < 1.9 ? 3.5n : 2.5n)'
.param t0=11u
* plate steps on MIM islands of about 30 pF: 0.1667 V is 5 pC per side at tt,
* and the two take the outputs 0.25 V from VDD/3 (0.25 V times Cint over the
* island, 24.96 over 30), at every capacitance corner
.param v1=0.1667 v2='0.208-v1'

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------

Vsup   supply 0 pwl(0 0 0.5u {vdd})
Rsup   supply vdd 1
Vidut  vdd vdd_dut 0

XBIAS  vdd 0 ibd ib2 ib3 vr3 vcm3 vcm9 vqt bias
XLD2   ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD3   ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Phases through kit-cell drivers
* ----------------------------------------------------------------------------

Vph1   a_ph1  0 pulse(0 {vdd} 125n 1n 1n 374n 1u)
Vph1d  a_ph1d 0 pulse(0 {vdd} {125n+d} 1n 1n 374n 1u)
Vph2   a_ph2  0 pulse(0 {vdd} 625n 1n 1n 374n 1u)
Vph2d  a_ph2d 0 pulse(0 {vdd} {625n+d} 1n 1n 374n 1u)
* reset in phase 1 of the ten warm-up samples, of sample 0 and of sample 3
Brst   a_rst  0 v='(time < t0 + 0.6u) || (time > t0 + 3u && time < t0 + 3.6u) ? v(a_ph1) : 0'

XBph1  a_ph1  0 0 vdd vdd ph1  sky130_fd_sc_hd__buf_2
XBph1d a_ph1d 0 0 vdd vdd ph1d sky130_fd_sc_hd__buf_2
XBph2  a_ph2  0 0 vdd vdd ph2  sky130_fd_sc_hd__buf_2
XBph2d a_ph2d 0 0 vdd vdd ph2d sky130_fd_sc_hd__buf_2
XBrst  a_rst  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2
XBxa   vdd    0 0 vdd vdd xa   sky130_fd_sc_hd__buf_2
XBxb   0      0 0 vdd vdd xb   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Islands
* ----------------------------------------------------------------------------

.param tr1='t0+1.5u+3*d'  tf1='t0+2.125u+3*d'
.param tr2='t0+2.5u+3*d'  tf2='t0+3.125u+3*d'
Vpla   pla_src 0 pwl(0 0
+ {tr1} 0 {tr1+2n} {v1} {tf1} {v1} {tf1+2n} 0
+ {tr2} 0 {tr2+2n} {v2} {tf2} {v2} {tf2+2n} 0)
Rpla   pla_src pla 50
Vplb   plb_src 0 pwl(0 0
+ {tr1} 0 {tr1+2n} {-v1} {tf1} {-v1} {tf1+2n} 0
+ {tr2} 0 {tr2+2n} {-v2} {tf2} {-v2} {tf2+2n} 0)
Rplb   plb_src plb 50

XISA   0 sa  pla vr3 ph1 ph2 island
XISB   0 sb  plb vr3 ph1 ph2 island

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

XLA    0 y1a ph1 ph2 ph1d ph2d vcm3 vcm9 loads
XLB    0 y1b ph1 ph2 ph1d ph2d vcm3 vcm9 loads

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------

XDUT   vdd_dut 0 sa sb y1a y1b ph1 ph2 rst xa xb ibd vr3 vcm3 vcm9 int1

Byd    yd    0 v='v(y1a)-v(y1b)'
Bsd    sd    0 v='v(sa)-v(sb)'
Bgd    gd    0 v='v(xdut.ga)-v(xdut.gb)'

.options reltol=1e-4 vntol=1e-7
.tran 1n {t0+5u} 0 5n

* ----------------------------------------------------------------------------
* Residual
* ----------------------------------------------------------------------------

.meas tran y_preset_v find v(yd) at={t0+3.1u}
.meas tran y_high_v   max  v(y1b) from={t0+2.9u} to={t0+3.1u}
.meas tran y_gap      find v(yd) at={t0+3.62u}
.meas tran s_gap      find v(sd) at={t0+3.62u}
.meas tran g_gap      find v(gd) at={t0+3.62u}
.meas tran y_next     find v(yd) at={t0+4.499u}
.meas tran reset_residual_mv param='1000*abs(y_gap)'
.meas tran reset_sum_diff_mv param='1000*abs(s_gap)'
.meas tran reset_gate_diff_mv param='1000*abs(g_gap)'
.meas tran reset_cleared_pct param='100*abs(y_gap)/abs(y_preset_v)'
* the next phase 2 adds one sample of OTA1's offset charge
.meas tran next_sample_mv param='1000*abs(y_next)'

* time from the rise of rst until y1a - y1b is within 1 % of its -0.5 V preset
.meas tran rst_rise when v(rst)='vdd/2' rise=1 td={t0+3u}
.meas tran y_1pct   when v(yd)=-5m rise=1 td={t0+3u}
.meas tran reset_1pct_ns param='1e9*(y_1pct-rst_rise)'

.control
set num_threads=1
save v(yd) v(sd) v(gd) v(y1b) v(rst)
run
quit
.endc
.end
