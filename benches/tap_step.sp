tap_step: VDD/3 buffer response to load-charge steps of both signs
* ============================================================================
* tap_step.sp  VDD/3 buffer, charge steps, overshoot and settling
* ============================================================================
* XTOP carries the phase-1 load, 27 pF for the DAC top plates of both sides
* at code 31, and takes 1.25 pC steps, the largest common-mode charge that
* fe_charge measured per sample (1.22 pC at ff_hot), first positive and then
* negative. XBARE has only its own decoupling, the phase-2 case, and takes
* 50 fC steps for its small-signal overshoot and then the same 1.25 pC steps.
* Each step is a 2 ns current pulse, and a phase allows 375 ns.

.include ../circuits/bias.spice

.param vdd=1.8
.param q_large=1.25p q_small=50f pulse=2n ramp=0.5n

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vsup   supply 0 {vdd}
Rsup   supply vdd 1
Vtop   vdd top_vdd 0
Vbare  vdd bare_vdd 0

* ----------------------------------------------------------------------------
* Buffers and loads
* ----------------------------------------------------------------------------

XTOP   top_vdd 0 vdd vdd vdd vr3_top vcm3_top vcm9_top vqt_top bias
Ctops  vr3_top 0 27p

XBARE  bare_vdd 0 vdd vdd vdd vr3_bare vcm3_bare vcm9_bare vqt_bare bias

* ----------------------------------------------------------------------------
* Charge steps
* ----------------------------------------------------------------------------

* Steps at 2, 4, 6 and 8 us; the current is the charge over the pulse.
.param i_large={q_large/pulse} i_small={q_small/pulse}
Itop   0 vr3_top pwl(0 0
+      {2u} 0 {2u+ramp} {i_large} {2u+pulse} {i_large} {2u+pulse+ramp} 0
+      {4u} 0 {4u+ramp} {-i_large} {4u+pulse} {-i_large} {4u+pulse+ramp} 0)
Ibare  0 vr3_bare pwl(0 0
+      {2u} 0 {2u+ramp} {i_small} {2u+pulse} {i_small} {2u+pulse+ramp} 0
+      {4u} 0 {4u+ramp} {-i_small} {4u+pulse} {-i_small} {4u+pulse+ramp} 0
+      {6u} 0 {6u+ramp} {i_large} {6u+pulse} {i_large} {6u+pulse+ramp} 0
+      {8u} 0 {8u+ramp} {-i_large} {8u+pulse} {-i_large} {8u+pulse+ramp} 0)

.csparam supply_v={vdd}

.tran 1n 10u 0 2n

.control
set num_threads=1
save v(vr3_top) v(vr3_bare) i(Vbare)
run

* Steps 1 and 2 are on XTOP, 3 to 6 on XBARE. A step's peak is its largest
* excursion, its overshoot the excursion of the other sign after it, and its
* settling the last time it is more than 5 mV (and 1 mV) from the value
* before the step.
let settle_ns = 0
let settle_1mv_ns = 0
let overshoot_pct = 0
let overshoot_small_pct = 0
let settle_large_bare_ns = 0
let k = 1
while k le 6
  if k le 2
    let wave = v(vr3_top)
  else
    let wave = v(vr3_bare)
  end
  let t_step = 2u*k
  if k gt 2
    let t_step = 2u*(k - 2)
  end
  let t_before = t_step - 10n
  let t_after = t_step + 1.9u
  unlet before high low
  meas tran before find wave at=$&t_before
  meas tran high max wave from=$&t_step to=$&t_after
  meas tran low min wave from=$&t_step to=$&t_after
  let rise = high - before
  let fall = before - low
  let peak = rise
  let over = fall
  if fall gt rise
    let peak = fall
    let over = rise
  end
  let window = (time ge t_step) and (time le t_after)
  let outside = window and (abs(wave - before) gt 5m)
  let settle = (vecmax(time*outside) - t_step)*1e9
  let outside = window and (abs(wave - before) gt 1m)
  let settle_1mv = (vecmax(time*outside) - t_step)*1e9
  let over_pct = over/peak*100
  let peak_mv = peak*1e3
  echo "step $&k: peak $&peak_mv mV, overshoot $&over_pct %, 5 mV after $&settle ns, 1 mV after $&settle_1mv ns"
  if k le 2
    if settle gt settle_ns
      let settle_ns = settle
    end
    if settle_1mv gt settle_1mv_ns
      let settle_1mv_ns = settle_1mv
    end
    if over_pct gt overshoot_pct
      let overshoot_pct = over_pct
    end
  end
  if (k eq 3) or (k eq 4)
    if over_pct gt overshoot_small_pct
      let overshoot_small_pct = over_pct
    end
  end
  if k ge 5
    if over_pct gt overshoot_pct
      let overshoot_pct = over_pct
    end
    if settle gt settle_large_bare_ns
      let settle_large_bare_ns = settle
    end
  end
  let k = k + 1
end

* level and supply before the first step
meas tran vr3_v find v(vr3_bare) at=1.9u
let vr3_error_mv = (vr3_v - supply_v/3)*1e3
meas tran idd avg i(Vbare) from=1u to=1.9u
let bias_supply_uw = idd*supply_v*1e6

echo "settle_ns = $&settle_ns"
echo "settle_1mv_ns = $&settle_1mv_ns"
echo "settle_large_bare_ns = $&settle_large_bare_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "overshoot_small_pct = $&overshoot_small_pct"
echo "vr3_error_mv = $&vr3_error_mv"
echo "bias_supply_uw = $&bias_supply_uw"

* Batch mode reruns the analysis after a control block that does not quit.
quit
.endc

.end
