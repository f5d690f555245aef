phases: phase generator non-overlap and phase widths on kit cells
* ============================================================================
* phases.sp  phase generator gaps and widths
* ============================================================================

.include ../build/logic/cdc_logic.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Input replicas of the next stages
* ----------------------------------------------------------------------------

* frontend control buffer and large plate driver input
.subckt load_buf VDD VSS in
XN  out in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP  out in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load_buf

* frontend small plate driver input
.subckt load_drvs VDD VSS in
XN  out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP  out in VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends load_drvs

* nMOS switch gate, 2 um
.subckt load_sw2 VSS g
XN  VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load_sw2

* nMOS switch gate, 4 um
.subckt load_sw4 VSS g
XN  VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends load_sw4

* int1 exchange or output chopper switch gate, 24 um
.subckt load_sw24 VSS g
XN  VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends load_sw24

* latch clock input of the quantizer
.subckt load_latch VDD VSS in
XN  out in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 o1  in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 o2  in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load_latch

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSUP   vdd_src 0 PWL(0 0 1u {vdd})
RSUP   vdd_src vdd 1
VIDD   vdd vdd_logic 0

* ----------------------------------------------------------------------------
* Clock, reset and static inputs
* ----------------------------------------------------------------------------

* 4 MHz from 1 us, reset released between edges, so ticks 2 and 0 of the
* second sample start at 3 us and 3.5 us
VCLK   clk_src 0 PULSE(0 {vdd} 1u 1n 1n 124n 250n)
RCLK   clk_src clk 50
VRST   rst_src 0 PWL(0 0 1.1u 0 1.101u {vdd})
RRST   rst_src rst_n 50

VLOW   low_src 0 0
RCAL   low_src cal 50
RLD    low_src trim_ld 50
RTI0   low_src trim_in0 50
RTI1   low_src trim_in1 50
RTI2   low_src trim_in2 50
RTI3   low_src trim_in3 50
RTI4   low_src trim_in4 50

* latch output, toggled 100 ns after every lclk rise
VB     b_src 0 PULSE(0 {vdd} 1.85u 1n 1n 999n 2u)
RB     b_src b 50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

XDUT   vdd_logic 0 clk rst_n cal trim_ld trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 b
+      ph1 ph2 ph1d ph2d isl lclk rst xa xb e1u_n e1d e2u_n e2d
+      pa pb fa fb th bs frame trim0 trim1 trim2 trim3 trim4 ready
+      cdc_logic

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* phases: frontend buffer plus integrator and quantizer switches
XLP1F  vdd 0 ph1  load_buf
XLP1a  0 ph1  load_sw2
XLP1b  0 ph1  load_sw2
XLP1c  0 ph1  load_sw2
XLP1d  0 ph1  load_sw2
XLP2F  vdd 0 ph2  load_buf
XLP2a  0 ph2  load_sw2
XLP2b  0 ph2  load_sw2
XLP2c  0 ph2  load_sw2
XLP2d  0 ph2  load_sw2
XLP1Da 0 ph1d load_sw2
XLP1Db 0 ph1d load_sw2
XLP2DF vdd 0 ph2d load_buf
XLP2Da 0 ph2d load_sw2
XLP2Db 0 ph2d load_sw2
XLLC   vdd 0 lclk load_latch

* integrator reset and capacitor exchange
XLRa   0 rst load_sw4
XLRb   0 rst load_sw4
XLRc   0 rst load_sw4
XLRd   0 rst load_sw4
XLRe   0 rst load_sw2
XLRf   0 rst load_sw2
XLXAa  0 xa load_sw24
XLXAb  0 xa load_sw24
XLXAc  0 xa load_sw24
XLXAd  0 xa load_sw24
XLXBa  0 xb load_sw24
XLXBb  0 xb load_sw24
XLXBc  0 xb load_sw24
XLXBd  0 xb load_sw24

* excitation, island and DAC plate drivers; each plate signal feeds the
* gating stage of seven drivers (C0, Cu/2 and five trim bits)
XLE1U  vdd 0 e1u_n load_buf
XLE1D  vdd 0 e1d   load_buf
XLE2U  vdd 0 e2u_n load_buf
XLE2D  vdd 0 e2d   load_buf
XLISL  vdd 0 isl   load_buf
XLPA1  vdd 0 pa    load_buf
XLPA2  vdd 0 pa    load_buf
XLPA3  vdd 0 pa    load_drvs
XLPA4  vdd 0 pa    load_drvs
XLPA5  vdd 0 pa    load_drvs
XLPA6  vdd 0 pa    load_drvs
XLPA7  vdd 0 pa    load_drvs
XLPB1  vdd 0 pb    load_buf
XLPB2  vdd 0 pb    load_buf
XLPB3  vdd 0 pb    load_drvs
XLPB4  vdd 0 pb    load_drvs
XLPB5  vdd 0 pb    load_drvs
XLPB6  vdd 0 pb    load_drvs
XLPB7  vdd 0 pb    load_drvs
XLFA   vdd 0 fa    load_buf
XLFB   vdd 0 fb    load_buf

* wire load (estimate)
CWP1   ph1   0 20f
* wire load (estimate)
CWP2   ph2   0 20f
* wire load (estimate)
CWP1D  ph1d  0 20f
* wire load (estimate)
CWP2D  ph2d  0 20f
* wire load (estimate)
CWLC   lclk  0 20f
* wire load (estimate)
CWRS   rst   0 20f
* wire load (estimate)
CWXA   xa    0 20f
* wire load (estimate)
CWXB   xb    0 20f
* wire load (estimate)
CWBS   bs    0 50f
* wire load (estimate)
CWFR   frame 0 50f

* ----------------------------------------------------------------------------
* Gaps and widths
* ----------------------------------------------------------------------------

* A falling phase counts as off below 10 % of the supply, and a rising one as
* on from 10 %, so each gap is taken between complete edges. With a 2 ns
* maximum step the tick counter stood still for eight clock edges at ff,
* 1.62 V and 105 C; at 0.2 ns it runs from the first edge.
.tran 0.1n 4.6u 0 0.2n

* ph1 to ph2
.meas tran p1_fall_lo   when v(ph1)={0.1*vdd}  fall=1 td=2.9u
.meas tran p1d_fall_hi  when v(ph1d)={0.9*vdd} fall=1 td=2.9u
.meas tran p1d_fall_lo  when v(ph1d)={0.1*vdd} fall=1 td=2.9u
.meas tran p2_rise_lo   when v(ph2)={0.1*vdd}  rise=1 td=2.9u
.meas tran p2_rise_hi   when v(ph2)={0.9*vdd}  rise=1 td=2.9u
.meas tran p2d_rise_lo  when v(ph2d)={0.1*vdd} rise=1 td=2.9u

* ph2 to ph1
.meas tran p2_fall_lo   when v(ph2)={0.1*vdd}  fall=1 td=3.4u
.meas tran p2d_fall_hi  when v(ph2d)={0.9*vdd} fall=1 td=3.4u
.meas tran p2d_fall_lo  when v(ph2d)={0.1*vdd} fall=1 td=3.4u
.meas tran p1_rise_lo   when v(ph1)={0.1*vdd}  rise=1 td=3.4u
.meas tran p1_rise_hi   when v(ph1)={0.9*vdd}  rise=1 td=3.4u
.meas tran p1d_rise_lo  when v(ph1d)={0.1*vdd} rise=1 td=3.4u

.meas tran gap_ph1d_ph2_ns       param='(p2_rise_lo - p1d_fall_lo)*1e9'
.meas tran gap_ph2d_ph1_ns       param='(p1_rise_lo - p2d_fall_lo)*1e9'
.meas tran min_gap_ns            param='min(gap_ph1d_ph2_ns, gap_ph2d_ph1_ns)'

* A delayed phase must follow its top-plate phase on both edges.
.meas tran lag_ph1_fall_ns param='(p1d_fall_hi - p1_fall_lo)*1e9'
.meas tran lag_ph2_rise_ns param='(p2d_rise_lo - p2_rise_hi)*1e9'
.meas tran lag_ph2_fall_ns param='(p2d_fall_hi - p2_fall_lo)*1e9'
.meas tran lag_ph1_rise_ns param='(p1d_rise_lo - p1_rise_hi)*1e9'
.meas tran lag_ns          param='min(min(lag_ph1_fall_ns, lag_ph2_rise_ns), min(lag_ph2_fall_ns, lag_ph1_rise_ns))'

.meas tran p1_on        when v(ph1)={0.5*vdd}  rise=1 td=3.4u
.meas tran p1_off       when v(ph1)={0.5*vdd}  fall=1 td=3.9u
.meas tran p2_on        when v(ph2)={0.5*vdd}  rise=1 td=2.9u
.meas tran p2_off       when v(ph2)={0.5*vdd}  fall=1 td=3.4u
.meas tran ph1_width_ns param='(p1_off - p1_on)*1e9'
.meas tran ph2_width_ns param='(p2_off - p2_on)*1e9'

* Gap sequence from phase 1 to phase 2, each signal at mid-supply
.meas tran s1_ph1    when v(ph1)={0.5*vdd}  fall=1 td=2.9u
.meas tran s2_ph1d   when v(ph1d)={0.5*vdd} fall=1 td=2.9u
.meas tran s3_isl    when v(isl)={0.5*vdd}  rise=1 td=2.9u
.meas tran s4_plate  when v(pa)={0.5*vdd}   fall=1 td=2.9u
.meas tran s5_ph2    when v(ph2)={0.5*vdd}  rise=1 td=2.9u
.meas tran step_ph1d_ns   param='(s2_ph1d - s1_ph1)*1e9'
.meas tran step_island_ns param='(s3_isl - s2_ph1d)*1e9'
.meas tran step_plate_ns  param='(s4_plate - s3_isl)*1e9'
.meas tran step_ph2_ns    param='(s5_ph2 - s4_plate)*1e9'
.meas tran min_step_ns    param='min(min(step_ph1d_ns, step_island_ns), step_plate_ns)'
.meas tran sequence_ns    param='(s4_plate - s1_ph1)*1e9'

* and back: the island opens after ph2d, the plates return after ph1d
.meas tran r1_ph2d   when v(ph2d)={0.5*vdd} fall=1 td=3.4u
.meas tran r2_isl    when v(isl)={0.5*vdd}  fall=1 td=3.4u
.meas tran r3_ph1d   when v(ph1d)={0.5*vdd} rise=1 td=3.4u
.meas tran r4_plate  when v(pa)={0.5*vdd}   rise=1 td=3.4u
.meas tran step_island_open_ns  param='(r2_isl - r1_ph2d)*1e9'
.meas tran step_plate_return_ns param='(r4_plate - r3_ph1d)*1e9'

* supply current over one whole sample
.meas tran idd_avg      avg i(VIDD) from=3u to=4u
.meas tran idd_ua       param='idd_avg*1e6'

.control
set num_threads=1
save v(ph1) v(ph2) v(ph1d) v(ph2d) v(isl) v(pa) i(VIDD)
run
* batch mode would run the analysis a second time without this
quit
.endc

.end
