int2_step: second integrator differential and common-mode step response
* ============================================================================
* int2_step.sp  second integrator step and common-mode overshoot
* ============================================================================

.include ../circuits/int2.spice
.include ../build/logic/cdc_logic_mixed.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSUP   supply_src 0 PWL(0 0 1u {vdd})
RSUP   supply_src vdd 1
VLOG   logic_src  0 PWL(0 0 1u {vdd})
RLOG   logic_src  vdd_logic 1

* ----------------------------------------------------------------------------
* Phase generator
* ----------------------------------------------------------------------------

VCLK   clk_src  0 PULSE(0 {vdd} 100n 1n 1n 124n 250n)
RCLK   clk_src  clk 50
VRSTN  rstn_src 0 PWL(0 0 1.2u 0 1.201u {vdd})
RRSTN  rstn_src rst_n 50
VLOW   low_src  0 0
RLOW   low_src  low 50

XLOGIC vdd_logic 0 clk rst_n low low low low low low low low
+      ph1 ph2 ph1d ph2d isl lclk rst xa xb e1u_n e1d e2u_n e2d
+      pa pb fa fb th
+      bs frame trim0 trim1 trim2 trim3 trim4 ready cdc_logic

* ----------------------------------------------------------------------------
* Bias stand-ins
* ----------------------------------------------------------------------------

* The bias block is not used here. The taps come from ideal dividers through
* 5 kohm with 5 pF of MIM decoupling, and ib from an nMOS mirror sinking
* 2 uA, as the bias block's own outputs do.
V3     vcm3_src 0 {vdd/3}
R3     vcm3_src vcm3 5k
XC3    vcm3 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
V9     vcm9_src 0 {vdd/9}
R9     vcm9_src vcm9 5k
XC9    vcm9 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
VQT    vqt_src  0 {2*vdd/3}
RQT    vqt_src  vqt 5k
XCQT   vqt 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

IREF   vdd ib_ref 2u
XNREF  ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOUT  ib     ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* First integrator outputs
* ----------------------------------------------------------------------------

* y1a - y1b = 60 mV, so y2a - y2b steps by k2 x 60 mV in every phase 2. The
* OTA offset is integrated along with it, so under mismatch the step differs
* by k2 times the offset.
VY1A   y1a_src 0 {vdd/3 + 30m}
RY1A   y1a_src y1a 2k
VY1B   y1b_src 0 {vdd/3 - 30m}
RY1B   y1b_src y1b 2k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

VIDD   vdd int2_vdd 0
XDUT   int2_vdd 0 y1a y1b y2a y2b ph1 ph2 ph1d ph2d rst ib vcm3 vcm9 int2

* ----------------------------------------------------------------------------
* Quantizer a2 input replica
* ----------------------------------------------------------------------------

XQSA   y2a  ph1 qin_a 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQSB   y2b  ph1 qin_b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQRA   qin_a ph2 vcm3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQRB   qin_b ph2 vcm3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQCA   vqt qin_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XQCB   vqt qin_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* wire load (estimate)
CWY2A  y2a 0 0.1p
* wire load (estimate)
CWY2B  y2b 0 0.1p

* ----------------------------------------------------------------------------
* Common-mode disturbance
* ----------------------------------------------------------------------------

* The latch clock couples 5 fF into each output, a common-mode kick at the
* start of tick 1 in the middle of phase 1, where the latch fires.
CKA    lclk y2a 5f
CKB    lclk y2b 5f

* The sequencer's 16 warm-up samples put sample 0 at about 17.5 us.
.options klu xtrtol=7
.tran 1n 22u 0 10n

.control
set num_threads=1
save v(y2a) v(y2b) v(y1a) v(y1b) v(ph1) v(ph2) v(lclk) v(rst) v(vdd) i(VIDD)
run

let supply = v(vdd)
let half = supply[length(supply)-1]/2
let diff = v(y2a) - v(y2b)
let cm = (v(y2a) + v(y2b))/2
meas tran conv_start when v(rst)=$&half fall=last

* differential step in phase 2 of sample 1
* The peak is searched from the half-step crossing on, past the dip that the
* summing-node kick causes when ph2d closes.
meas tran ph2_rise when v(ph2)=$&half rise=2 td=$&conv_start
meas tran ph2_fall when v(ph2)=$&half fall=2 td=$&conv_start
let step_end = ph2_fall - 1n
meas tran diff_start find diff at=$&ph2_rise
meas tran diff_end find diff at=$&step_end
let y1d = v(y1a) - v(y1b)
meas tran y1_diff find y1d at=$&ph2_rise
let diff_half = diff_start + 0.15*y1_diff
meas tran half_time when diff=$&diff_half rise=1 td=$&ph2_rise
meas tran diff_peak max diff from=$&half_time to=$&step_end
let overshoot_diff_pct = (diff_peak - diff_end)/(diff_end - diff_start)*100
let k2 = (diff_end - diff_start)/y1_diff

* common-mode kick in phase 1 of sample 2
* The kick is taken 3 ns after the edge, once the charge has shared with the
* quantizer replica. The output must come back through half of it, or the
* run is void.
meas tran kick_time when v(lclk)=$&half rise=2 td=$&conv_start
meas tran ph1_fall when v(ph1)=$&half fall=1 td=$&kick_time
let before_time = kick_time - 5n
let shared_time = kick_time + 3n
let window_end = ph1_fall - 1n
meas tran cm_before find cm at=$&before_time
meas tran cm_kick find cm at=$&shared_time
meas tran cm_end find cm at=$&window_end
let cm_back = cm_end + 0.5*(cm_kick - cm_end)
meas tran back_time when cm=$&cm_back fall=1 td=$&shared_time
meas tran cm_low min cm from=$&back_time to=$&window_end
let overshoot_cm_pct = (cm_end - cm_low)/(cm_kick - cm_end)*100
let cm_offset_mv = (cm_before - supply[length(supply)-1]/3)*1e3

* A peak found by interpolation can sit a hair inside the end value.
if overshoot_diff_pct lt 0
  let overshoot_diff_pct = 0
end
if overshoot_cm_pct lt 0
  let overshoot_cm_pct = 0
end
let overshoot_pct = overshoot_diff_pct
if overshoot_cm_pct gt overshoot_pct
  let overshoot_pct = overshoot_cm_pct
end

* supply current over sample 2
meas tran sample_start when v(ph1)=$&half rise=2 td=$&conv_start
let sample_end = sample_start + 1u
meas tran idd avg i(VIDD) from=$&sample_start to=$&sample_end
let idd_ua = idd*1e6

* A wrong sign, a gain far from 0.3 or an output far from its common mode
* means the integrator is broken, so the overshoot figures are withheld.
let in_range = (abs(cm_offset_mv) lt 50) and (k2 gt 0.2) and (k2 lt 0.4)
if in_range
  echo "overshoot_pct = $&overshoot_pct"
  echo "overshoot_diff_pct = $&overshoot_diff_pct"
  echo "overshoot_cm_pct = $&overshoot_cm_pct"
end
echo "k2 = $&k2"
echo "cm_offset_mv = $&cm_offset_mv"
echo "idd_ua = $&idd_ua"

* Batch mode reruns the analysis after a control block that does not quit.
quit
.endc

.end
