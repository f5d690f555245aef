quantizer: trip point search and decision time 2 mV beyond it
* ============================================================================
* quantizer.sp  trip point search and decision time
* ============================================================================

.include ../circuits/bias.spice
.include ../circuits/quantizer.spice
.include ../build/logic/cdc_logic_mixed.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

VSUP   supply_src 0 PWL(0 0 1u {vdd})
RSUP   supply_src vdd 1

XBIAS  vdd 0 ib1 ib2 ib3 vr3 vcm3 vcm9 vqt bias
XLD1   ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD2   ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Phase generator
* ----------------------------------------------------------------------------

* 4 MHz, first rising edge at 1.5 us; reset is released between edges
VCLK   clk_src 0 PULSE(0 {vdd} 1.5u 1n 1n 124n 250n)
RCLK   clk_src clk 50
VRST   rst_src 0 PWL(0 0 2.1u 0 2.101u {vdd})
RRST   rst_src rst_n 50

VLOW   low_src 0 0
RCAL   low_src cal 50
RLD    low_src trim_ld 50
RTI0   low_src trim_in0 50
RTI1   low_src trim_in1 50
RTI2   low_src trim_in2 50
RTI3   low_src trim_in3 50
RTI4   low_src trim_in4 50

XLOGIC vdd 0 clk rst_n cal trim_ld trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 b
+      ph1 ph2 ph1d ph2d isl lclk rst xa xb e1u_n e1d e2u_n e2d
+      pa pb fa fb th
+      bs frame trim0 trim1 trim2 trim3 trim4 ready
+      cdc_logic

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

VIQ    vdd quantizer_vdd 0
XQ     quantizer_vdd 0 y1a y1b y2a y2b ph1 ph2 lclk b ib3 vcm3 vqt quantizer

* ----------------------------------------------------------------------------
* Differential drive
* ----------------------------------------------------------------------------

* Both integrator outputs carry the same differential voltage, so v = y1b - y1a
* = y2b - y2a. The control block sets the two halves with alter.
VCM    drive_cm 0 {vdd/3}
VDA    drive_a drive_cm DC 0
VDB    drive_b drive_cm DC 0
RY1A   drive_a y1a 2k
RY2A   drive_a y2a 2k
RY1B   drive_b y1b 2k
RY2B   drive_b y2b 2k

* The charge tolerance is cut from 1e-14 to 1e-15 C and the step is held to
* 5 ns. At the default tolerance the step control ignores the small latch
* nodes, and with longer steps it crosses a clock edge in a few large steps.
* Either way the StrongARM and the phase counter can land in the wrong state.
.option method=gear chgtol=1e-15
.tran 0.5n 24u 0 5n

.control
set num_threads=1
save v(lclk) v(b) v(vdd) i(VIQ)

* start-up
* The search starts once the ladder taps are within 1 %. Under mismatch, a
* decision taken while vqt and vcm3 still settle carries a few mV of extra
* offset, and the search never revisits its first bit.
stop when time > 7u
run
let supply = v(vdd)
let half = supply[length(supply)-1]/2
meas tran latch_base when v(lclk)=$&half rise=last

* successive approximation of the trip point
* The input is changed 300 ns after each latch edge, in phase 2, and the bit
* of the next edge is read at the same point one sample later.
let next_stop = latch_base + 0.3u
let trial = 0
let step = 8m
let count = 0
while count < 8
  let next_stop = next_stop + 1u
  delete all
  stop when time > $&next_stop
  resume
  let bit_wave = v(b)
  let bit_now = bit_wave[length(bit_wave)-1]
  if bit_now gt half
    let trial = trial - step
  else
    let trial = trial + step
  end
  let step = step/2
  let half_a = -trial/2
  let half_b = trial/2
  alter vda dc = $&half_a
  alter vdb dc = $&half_b
  let count = count + 1
end
let trip = trial

* falling decision: trip + 30 mV, then trip - 2 mV
let half_a = -(trip + 30m)/2
let half_b = (trip + 30m)/2
alter vda dc = $&half_a
alter vdb dc = $&half_b
let next_stop = next_stop + 1u
delete all
stop when time > $&next_stop
resume
let half_a = -(trip - 2m)/2
let half_b = (trip - 2m)/2
alter vda dc = $&half_a
alter vdb dc = $&half_b
let fall_start = next_stop
let next_stop = next_stop + 1u
delete all
stop when time > $&next_stop
resume

* rising decision: trip - 30 mV, then trip + 2 mV
let half_a = -(trip - 30m)/2
let half_b = (trip - 30m)/2
alter vda dc = $&half_a
alter vdb dc = $&half_b
let next_stop = next_stop + 1u
delete all
stop when time > $&next_stop
resume
let half_a = -(trip + 2m)/2
let half_b = (trip + 2m)/2
alter vda dc = $&half_a
alter vdb dc = $&half_b
let rise_start = next_stop
let next_stop = next_stop + 1u
delete all
stop when time > $&next_stop
resume

* decision times
* A wrong bit leaves b without the expected edge in the window, so the
* measure fails and no delay is printed.
let from = fall_start + 0.4u
let to = fall_start + 1u
meas tran edge_fall when v(lclk)=$&half rise=1 from=$&from to=$&to
let from = edge_fall - 2n
let to = edge_fall + 0.5u
meas tran b_fall when v(b)=$&half fall=1 from=$&from to=$&to
let from = rise_start + 0.4u
let to = rise_start + 1u
meas tran edge_rise when v(lclk)=$&half rise=1 from=$&from to=$&to
let from = edge_rise - 2n
let to = edge_rise + 0.5u
meas tran b_rise when v(b)=$&half rise=1 from=$&from to=$&to
let from = rise_start - 1u
meas tran iq_amp avg i(VIQ) from=$&from to=$&rise_start

let delay_fall_ns = (b_fall - edge_fall)*1e9
let delay_rise_ns = (b_rise - edge_rise)*1e9
let delay_ns = delay_fall_ns
if delay_rise_ns gt delay_ns
  let delay_ns = delay_rise_ns
end
let trip_mv = trip*1e3
let iq_ua = iq_amp*1e6
echo "trip_mv = $&trip_mv"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_ns = $&delay_ns"
echo "iq_ua = $&iq_ua"

* Batch mode reruns the analysis after a control block that does not quit.
quit
.endc

.end
