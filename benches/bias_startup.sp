bias_startup: bias block start-up with fast and slow supply ramps
* ============================================================================
* bias_startup.sp  bias start-up after fast and slow supply ramps
* ============================================================================

.include ../circuits/bias.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Two copies of the block run side by side in one transient, each with its
* own supply, so both ramps are judged in the same run and mismatch sample.
VFAST  fast_src 0 PWL(0 0 1u {vdd})
RFAST  fast_src vdd_fast 1
VSLOW  slow_src 0 PWL(0 0 1m {vdd})
RSLOW  slow_src vdd_slow 1

VIFAST vdd_fast bias_fast_vdd 0
VISLOW vdd_slow bias_slow_vdd 0

* ----------------------------------------------------------------------------
* Fast ramp
* ----------------------------------------------------------------------------

XFAST  bias_fast_vdd 0 ib1_fast ib2_fast ib3_fast vr3_fast vcm3_fast vcm9_fast vqt_fast bias

VM1F   load1_fast ib1_fast 0
VM2F   load2_fast ib2_fast 0
VM3F   load3_fast ib3_fast 0
XLD1F  load1_fast load1_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD2F  load2_fast load2_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD3F  load3_fast load3_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Slow ramp
* ----------------------------------------------------------------------------

XSLOW  bias_slow_vdd 0 ib1_slow ib2_slow ib3_slow vr3_slow vcm3_slow vcm9_slow vqt_slow bias

VM1S   load1_slow ib1_slow 0
VM2S   load2_slow ib2_slow 0
VM3S   load3_slow ib3_slow 0
XLD1S  load1_slow load1_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD2S  load2_slow load2_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD3S  load3_slow load3_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Final values
* ----------------------------------------------------------------------------

* Trapezoidal integration rings from point to point on the mirror loop, which
* moved ib1 by 15 % in the ss_cold run of this bench, so Gear is used.
.option method=gear
.tran 0.1u 1.2m 0 0.2u

.meas tran ib1_amp  find i(VM1F) at=1.2m
.meas tran ib2_amp  find i(VM2F) at=1.2m
.meas tran ib3_amp  find i(VM3F) at=1.2m
.meas tran idd_amp  find i(VIFAST) at=1.2m
.meas tran ib1_ua   param='ib1_amp*1e6'
.meas tran ib2_ua   param='ib2_amp*1e6'
.meas tran ib3_ua   param='ib3_amp*1e6'
.meas tran idd_ua   param='idd_amp*1e6'
.meas tran vr3_v    find v(vr3_fast)  at=1.2m
.meas tran vcm3_v   find v(vcm3_fast) at=1.2m
.meas tran vcm9_v   find v(vcm9_fast) at=1.2m
.meas tran vqt_v    find v(vqt_fast)  at=1.2m
.meas tran vdd_v    find v(vdd_fast)  at=1.2m
.meas tran vr3_ratio  param='vr3_v/vdd_v'
.meas tran vcm3_ratio param='vcm3_v/vdd_v'
.meas tran vcm9_ratio param='vcm9_v/vdd_v'
.meas tran vqt_ratio  param='vqt_v/vdd_v'

.control
set num_threads=1
save i(VM1F) i(VM2F) i(VM3F) i(VIFAST) i(VM1S)
+ v(vr3_fast) v(vr3_slow) v(vcm3_fast) v(vcm9_fast) v(vqt_fast) v(vdd_fast)
run

* settling of ib1 after each ramp
* A sample is out of band when it is more than 5 % from its own final value,
* or below 1 uA so that a block that never started cannot pass. A current
* already in band when its ramp ends counts as settled at once.
let fast = i(VM1F)
let slow = i(VM1S)
let last = length(fast) - 1
let fast_out = (abs(fast - fast[last]) gt 0.05*fast[last]) or (fast lt 1u)
let slow_out = (abs(slow - slow[last]) gt 0.05*slow[last]) or (slow lt 1u)
* The last out-of-band time point marks settling. A core that never starts
* stays out of band to the end of the run and gets the whole run as its time.
let fast_settled = vecmax(time * fast_out)
let slow_settled = vecmax(time * slow_out)

let settle_fast_us = (fast_settled - 1u)*1e6
let settle_slow_us = (slow_settled - 1m)*1e6
if settle_fast_us lt 0
  let settle_fast_us = 0
end
if settle_slow_us lt 0
  let settle_slow_us = 0
end
let settle_us = settle_fast_us
if settle_slow_us gt settle_us
  let settle_us = settle_slow_us
end

* settling of vcm3 to 1 % after the fast ramp
let tap = v(vcm3_fast)
let tap_out = abs(tap - tap[last]) gt 0.01*tap[last]
let tap_settled = vecmax(time * tap_out)
let tap_settle_us = (tap_settled - 1u)*1e6

* settling of vr3 to 5 mV after each ramp
let vr3f = v(vr3_fast)
let vr3s = v(vr3_slow)
let vr3f_out = abs(vr3f - vr3f[last]) gt 5m
let vr3s_out = abs(vr3s - vr3s[last]) gt 5m
let vr3_settle_fast_us = (vecmax(time * vr3f_out) - 1u)*1e6
let vr3_settle_slow_us = (vecmax(time * vr3s_out) - 1m)*1e6
if vr3_settle_fast_us lt 0
  let vr3_settle_fast_us = 0
end
if vr3_settle_slow_us lt 0
  let vr3_settle_slow_us = 0
end

echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_us = $&settle_us"
echo "tap_settle_us = $&tap_settle_us"
echo "vr3_settle_fast_us = $&vr3_settle_fast_us"
echo "vr3_settle_slow_us = $&vr3_settle_slow_us"

* Batch mode reruns the analysis after a control block that does not quit,
* and param measures fail on that second pass.
quit
.endc

.end
