model_noise: int1 phase-2 noise on the islands for the model
* ============================================================================
* model_noise.sp  int1 phase-2 noise for the model
* ============================================================================
* Filled by model_params.py. int1 with a 30 pF MIM island per side and its
* output loads runs reset samples until its switched-capacitor CMFB and the
* floating gates have settled. The phases are then held in phase 2 and .noise
* reads the difference of the voltages across the island capacitors, whose
* charge is what the opening of phase 2 leaves behind. The tops alone would
* not do, because behind the 50 ohm plate source they carry the switches'
* white noise up to tens of GHz, on both plates of the capacitor alike.
* ngspice has no periodic noise analysis, so this is an estimate.
*
* The CMFB node, the pair gates and the summing nodes have no DC path in
* phase 2. They are held at the transient's levels through noiseless
* resistors, 10 Mohm on the summing nodes and 100 Mohm on the gates, and the
* CMFB node through a bench servo behind a 1 MH choke, so none of them acts
* above a few kHz. The summing nodes need the low value, because their
* junctions leak about 0.3 nA at ff_hot.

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
Vrst   a_rst  0 pulse(0 {vdd} 125n 1n 1n 374n 1u)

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
* The plate source stands for the DAC drivers, whose noise is not counted.

Vpla   pla_src 0 dc 0 ac 1
Rpla   pla_src pla 50 noisy=0
Rplb   pla_src plb 50 noisy=0

XCIA   topa  pla   sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5
XS1A   topa  ph1   vr3   0  sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XS2A   topa  ph2   sa    0  sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCIB   topb  plb   sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5
XS1B   topb  ph1   vr3   0  sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XS2B   topb  ph2   sb    0  sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* island charges over their capacitance, a side less b side
Bisl   island 0 v=v(topa)-v(pla)-v(topb)+v(plb)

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
* Holds for the noise run
* ----------------------------------------------------------------------------

Vgah   gah 0 0
Vgbh   gbh 0 0
Vsah   sah 0 0
Vsbh   sbh 0 0
Rgah   gah xdut.ga 1e8 noisy=0
Rgbh   gbh xdut.gb 1e8 noisy=0
Rsah   sah sa 1e7 noisy=0
Rsbh   sbh sb 1e7 noisy=0

Vcmt   cmt 0 0
Bcm    cms 0 v='v(ib1)+0.3*tanh(100*((v(y1a)+v(y1b))/2-v(cmt)))'
Rcm    cms cml 1e12 noisy=0
Lcm    cml @CMFB@ 1e6

* ----------------------------------------------------------------------------
* Poly resistor noise check
* ----------------------------------------------------------------------------

Ipoly  0 rpoly dc 0 ac 1
XRPOLY rpoly 0 0 sky130_fd_pr__res_high_po w=0.35 l=50

.tran 1n @END@ 0 5n

.control
set num_threads=1
save v(y1a) v(y1b) v(sa) v(sb) v(xdut.ga) v(xdut.gb) i(Vcap)
run

* levels at the end of the last phase 2
meas tran island_current avg i(Vcap) from=@WINDOW_START@ to=@WINDOW_END@
meas tran level_y1a find v(y1a) at=@LEVEL@
meas tran level_y1b find v(y1b) at=@LEVEL@
meas tran level_sa find v(sa) at=@LEVEL@
meas tran level_sb find v(sb) at=@LEVEL@
meas tran level_ga find v(xdut.ga) at=@LEVEL@
meas tran level_gb find v(xdut.gb) at=@LEVEL@
let level_cm = (level_y1a + level_y1b)/2

* phase 2 held
alter vsup dc = @VDD@
alter vph1 dc = 0
alter vph1d dc = 0
alter vph2 dc = @VDD@
alter vph2d dc = @VDD@
alter vrst dc = 0
alter vcmt dc = $&level_cm
alter vgah dc = $&level_ga
alter vgbh dc = $&level_gb
alter vsah dc = $&level_sa
alter vsbh dc = $&level_sb
alter rcm = 1
save all
op
let op_y1a = v(y1a)
let op_y1b = v(y1b)
let op_sa = v(sa)
echo "op_y1a = $&op_y1a"
echo "op_y1b = $&op_y1b"
echo "op_sa = $&op_sa"

* The default sparse solver, because KLU breaks .noise.
noise v(island) vpla dec @POINTS@ @START@ @STOP@
setplot noise1
wrdata model_noise.txt onoise_spectrum
setplot noise2
let total = onoise_total
echo "onoise_total = $&total"

noise v(rpoly) ipoly dec 1 1k 10k
setplot noise3
let poly_product = onoise_spectrum[0]*inoise_spectrum[0]
echo "poly_product = $&poly_product"
quit
.endc
.end
