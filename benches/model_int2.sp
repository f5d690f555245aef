model_int2: int2 gain, feedforward weights and quantizer trip point
* ============================================================================
* model_int2.sp  int2 gain, sum weights and trip point for the model
* ============================================================================
* Filled by model_params.py. int1's outputs are bench sources through 2 kohm,
* int2 and the quantizer are clocked by bench phases through kit-cell
* drivers, and lclk rises at tick 1 and falls at the end of the sample as
* the logic's tick decode does. The y1 level changes in phase 2, so int2 and
* the quantizer sample the same level in the next phase 1. After the levels,
* int2 is held in reset and the control block searches the trip point.

.include "@HEADER@"
.include "@NETLIST@"

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vsup   supply 0 pwl(0 0 0.5u {vdd})
Rsup   supply vdd 1

XBIAS  vdd 0 ib1 ib2 ib3 vr3 vcm3 vcm9 vqt bias
XLD1   ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Phases through kit-cell drivers
* ----------------------------------------------------------------------------

Vph1   a_ph1  0 pulse(0 {vdd} 125n 1n 1n 374n 1u)
Vph1d  a_ph1d 0 pulse(0 {vdd} @PH1D@ 1n 1n 374n 1u)
Vph2   a_ph2  0 pulse(0 {vdd} 625n 1n 1n 374n 1u)
Vph2d  a_ph2d 0 pulse(0 {vdd} @PH2D@ 1n 1n 374n 1u)
Vlclk  a_lclk 0 pulse(0 {vdd} 250n 1n 1n 749n 1u)
Vrst   a_rst  0 pwl(@RESET@)

XBph1  a_ph1  0 0 vdd vdd ph1  sky130_fd_sc_hd__buf_2
XBph1d a_ph1d 0 0 vdd vdd ph1d sky130_fd_sc_hd__buf_2
XBph2  a_ph2  0 0 vdd vdd ph2  sky130_fd_sc_hd__buf_2
XBph2d a_ph2d 0 0 vdd vdd ph2d sky130_fd_sc_hd__buf_2
XBlclk a_lclk 0 0 vdd vdd lclk sky130_fd_sc_hd__buf_2
XBrst  a_rst  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* First integrator outputs
* ----------------------------------------------------------------------------
* Each half of the differential level is a PWL in series with a DC source
* that the trip search alters.

Vy1cm  y1cm  0 {vdd/3}
Vua    ua    y1cm pwl(@HALF@)
Eub    ub    y1cm ua y1cm -1
Vsa    y1a_src ua 0
Vsb    y1b_src ub 0
Ry1a   y1a_src y1a 2k
Ry1b   y1b_src y1b 2k

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------

XINT2  vdd 0 y1a y1b y2a y2b ph1 ph2 ph1d ph2d rst ib2 vcm3 vcm9 int2
XQ     vdd 0 y1a y1b y2a y2b ph1 ph2 lclk b ib3 vcm3 vqt quantizer

* wire load (estimate)
CWy2a  y2a   0   0.1p
* wire load (estimate)
CWy2b  y2b   0   0.1p
* wire load (estimate)
CWb    b     0   30f

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------

By1d   y1d  0 v=v(y1a)-v(y1b)
By2d   y2d  0 v=v(y2a)-v(y2b)
Bsumd  sumd 0 v=v(xq.suma)-v(xq.sumb)

* The latch nodes need the tight charge tolerance and the 5 ns step of the
* quantizer bench, or the StrongARM can land in the wrong state.
.option method=gear chgtol=1e-15
.tran 0.5n @END@ 0 5n

.control
set num_threads=1
save v(y1d) v(y2d) v(sumd) v(b) v(vdd)

* levels
stop when time > @SEARCH_START@
run
let supply = v(vdd)
let half = supply[length(supply)-1]/2
@READS@

* trip search
let level = 0
let step = @SEARCH_FIRST@
let next_stop = @SEARCH_START@
let count = 0
while count < @SEARCH_STEPS@
  let next_stop = next_stop + 1u
  delete all
  stop when time > $&next_stop
  resume
  let bit_wave = v(b)
  let bit_now = bit_wave[length(bit_wave)-1]
  let decision = 0
  if bit_now gt half
    let decision = 1
    let level = level + step
  else
    let level = level - step
  end
  echo "decision_$&count = $&decision"
  let step = step/2
  let half_a = level/2
  let half_b = -level/2
  alter vsa dc = $&half_a
  alter vsb dc = $&half_b
  let count = count + 1
end
echo "search_level = $&level"
let y2_wave = v(y2d)
let y2_now = y2_wave[length(y2_wave)-1]
echo "search_y2 = $&y2_now"

* decisions either side of the trip point
let half_a = (level + @SEARCH_CHECK@)/2
let half_b = -(level + @SEARCH_CHECK@)/2
alter vsa dc = $&half_a
alter vsb dc = $&half_b
let next_stop = next_stop + 1u
delete all
stop when time > $&next_stop
resume
let bit_wave = v(b)
let bit_now = bit_wave[length(bit_wave)-1]
let check_above = 0
if bit_now gt half
  let check_above = 1
end
echo "check_above = $&check_above"

let half_a = (level - @SEARCH_CHECK@)/2
let half_b = -(level - @SEARCH_CHECK@)/2
alter vsa dc = $&half_a
alter vsb dc = $&half_b
let next_stop = next_stop + 1u
delete all
stop when time > $&next_stop
resume
let bit_wave = v(b)
let bit_now = bit_wave[length(bit_wave)-1]
let check_below = 0
if bit_now gt half
  let check_below = 1
end
echo "check_below = $&check_below"

* Batch mode reruns the analysis after a control block that does not quit.
quit
.endc
.end
