model_int1: int1 charge gain, DC gain and settling for the model
* ============================================================================
* model_int1.sp  int1 transfer, gain and settling for the model
* ============================================================================
* Filled by model_params.py. int1 integrates the charge of a 30 pF MIM
* island per side, the heaviest summing-node load, with int2's sampling and
* the quantizer's plates on its outputs. The island plates take one step a
* sample after ten reset samples, and every sample is read at the end of
* phase 2 and 20 ns before phase 1 ends, while int1 holds.

.include "@HEADER@"
.include "@NETLIST@"
.include "@LOADS@"

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vsup   supply 0 pwl(0 0 0.5u {vdd})
Rsup   supply vdd 1

XBIAS  vdd 0 ib1 ib2 ib3 vr3 vcm3 vcm9 vqt bias
XLD2   ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD3   ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Phases through kit-cell drivers
* ----------------------------------------------------------------------------

Vph1   a_ph1  0 pulse(0 {vdd} 125n 1n 1n 374n 1u)
Vph1d  a_ph1d 0 pulse(0 {vdd} @PH1D@ 1n 1n 374n 1u)
Vph2   a_ph2  0 pulse(0 {vdd} 625n 1n 1n 374n 1u)
Vph2d  a_ph2d 0 pulse(0 {vdd} @PH2D@ 1n 1n 374n 1u)
* reset in phase 1 of every warm-up sample
Vrst   a_rst  0 pwl(@RESET@)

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
* The plates move after phase 1 has opened the tops from the tap and return
* once phase 1 has put them back, so each level reaches the summing node in
* one phase 2.

Vpla   pla_src 0 pwl(@PLATE@)
Rpla   pla_src pla 50
Epla   plb_src 0 pla_src 0 -1
Rplb   plb_src plb 50

XISA   0 sa pla vr3 ph1 ph2 island
XISB   0 sb plb vr3 ph1 ph2 island

* copy of the island capacitor on a 1 V ramp during the warm-up, read in the
* middle of the ramp, where no corner of it rings
Vcap   cap_ramp 0 pwl(0 0 @RAMP_START@ 0 @RAMP_STOP@ 1)
XCAP   cap_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5

* ----------------------------------------------------------------------------
* Output loads and device under test
* ----------------------------------------------------------------------------

XLA    0 y1a ph1 ph2 ph1d ph2d vcm3 vcm9 loads
XLB    0 y1b ph1 ph2 ph1d ph2d vcm3 vcm9 loads

XDUT   vdd 0 sa sb y1a y1b ph1 ph2 rst xa xb ib1 vr3 vcm3 vcm9 int1

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------

* differences as nodes, because ngspice saves no v(a,b) of saved nodes
Bydiff ydiff 0 v=v(y1a)-v(y1b)
Bsdiff sdiff 0 v=v(sa)-v(sb)

.options reltol=1e-4 vntol=1e-7
.tran 1n @END@ 0 5n

.meas tran island_current avg i(Vcap) from=@WINDOW_START@ to=@WINDOW_END@
@READS@

.control
set num_threads=1
save v(ydiff) v(sdiff) i(Vcap)
run
quit
.endc
.end
