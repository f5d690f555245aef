fe_charge: front-end charge per sample with 16 pF electrodes and code 31
* ============================================================================
* fe_charge.sp  front-end charge per sample, 16 pF electrodes, code 31
* ============================================================================
* The front end alone in chopper state 0, its summing nodes held at VDD/3
* by bench sources and its tops reset to vr3 from the bias block. Samples 0
* and 1 settle, and samples 2 to 9 carry b = 1 0 1 0 1 1 0 0. A static copy
* of the front end gives the electrode-node capacitance, and one unit and
* one half cell give the MIM values of this corner.

.include ../circuits/frontend.spice
.include ../circuits/bias.spice
.include sensor.sp

.param vdd=1.8
.param cs=16p cpad=1p
.param cx={cs*1.01*cs/(2.01*cs)}

* one lag of the logic's delay chain at this corner
.param d={vdd < 1.7 ? 6n : (vdd > 1.9 ? 2.5n : 3.5n)}
.param edge=1n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vsup   supply 0 {vdd}
Rsup   supply vdd 1
Vife   vdd fe_vdd 0

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

.subckt control src out VDD
Rin    src in 50
XB     in 0 0 VDD VDD out sky130_fd_sc_hd__buf_2
.ends control

* one sample in ns: ph1 from 125 to 500, excitation (ph1d) from 125 + d to
* 500 + d, isl from 500 + 2d to 1000 + 2d, pl from 500 + 3d to 1125 + 3d and
* ph2 from 625 to 1000
.param pl_on={500n+3*d-edge/2} pl_off={1125n+3*d-edge/2}
Vph1   ph1_src 0 pulse(0 {vdd} {125n-edge/2} {edge} {edge} {375n-edge} 1u)
Vph2   ph2_src 0 pulse(0 {vdd} {625n-edge/2} {edge} {edge} {375n-edge} 1u)
Visl   isl_src 0 pulse(0 {vdd} {500n+2*d-edge/2} {edge} {edge} {500n-edge} 1u)
Ve1u   e1u_src 0 pulse({vdd} 0 {125n+d-edge/2} {edge} {edge} {375n-edge} 1u)
Ve2d   e2d_src 0 pulse(0 {vdd} {125n+d-edge/2} {edge} {edge} {375n-edge} 1u)
Vpa    pa_src  0 pulse({vdd} 0 {pl_on} {edge} {edge} {625n-edge} 1u)
Vpb    pb_src  0 pulse(0 {vdd} {pl_on} {edge} {edge} {625n-edge} 1u)
Vhi    hi_src  0 {vdd}
Vlo    lo_src  0 0

* feedback plates move in samples 0, 2, 4, 6 and 7 (b = 1)
Vfa    fa_src 0 pwl(0 {vdd}
+      {pl_on} {vdd} {pl_on+edge} 0 {pl_off} 0 {pl_off+edge} {vdd}
+      {2u+pl_on} {vdd} {2u+pl_on+edge} 0 {2u+pl_off} 0 {2u+pl_off+edge} {vdd}
+      {4u+pl_on} {vdd} {4u+pl_on+edge} 0 {4u+pl_off} 0 {4u+pl_off+edge} {vdd}
+      {6u+pl_on} {vdd} {6u+pl_on+edge} 0 {6u+pl_off} 0 {6u+pl_off+edge} {vdd}
+      {7u+pl_on} {vdd} {7u+pl_on+edge} 0 {7u+pl_off} 0 {7u+pl_off+edge} {vdd})
Vfb    fb_src 0 pwl(0 0
+      {pl_on} 0 {pl_on+edge} {vdd} {pl_off} {vdd} {pl_off+edge} 0
+      {2u+pl_on} 0 {2u+pl_on+edge} {vdd} {2u+pl_off} {vdd} {2u+pl_off+edge} 0
+      {4u+pl_on} 0 {4u+pl_on+edge} {vdd} {4u+pl_off} {vdd} {4u+pl_off+edge} 0
+      {6u+pl_on} 0 {6u+pl_on+edge} {vdd} {6u+pl_off} {vdd} {6u+pl_off+edge} 0
+      {7u+pl_on} 0 {7u+pl_on+edge} {vdd} {7u+pl_off} {vdd} {7u+pl_off+edge} 0)

XCph1  ph1_src ph1   vdd control
XCph2  ph2_src ph2   vdd control
XCisl  isl_src isl   vdd control
XCe1u  e1u_src e1u_n vdd control
XCe1d  lo_src  e1d   vdd control
XCe2u  hi_src  e2u_n vdd control
XCe2d  e2d_src e2d   vdd control
XCpa   pa_src  pa    vdd control
XCpb   pb_src  pb    vdd control
XCfa   fa_src  fa    vdd control
XCfb   fb_src  fb    vdd control
XCt0   hi_src  t0    vdd control
XCt1   hi_src  t1    vdd control
XCt2   hi_src  t2    vdd control
XCt3   hi_src  t3    vdd control
XCt4   hi_src  t4    vdd control
XCth   hi_src  th    vdd control
XClo   lo_src  lo    vdd control
XChi   hi_src  hi    vdd control

* ----------------------------------------------------------------------------
* Front end, electrodes and tap
* ----------------------------------------------------------------------------

XBIAS  vdd 0 vdd vdd vdd vr3 vcm3 vcm9 vqt bias
XFE    fe_vdd 0 e1 e2 sa sb vr3 ph1 ph2 isl e1u_n e1d e2u_n e2d
+      pa pb fa fb t0 t1 t2 t3 t4 th frontend
XSEN   e1 e2 0 sensor cs={cs} cp={cpad}

Vsum   sum 0 {vdd/3}
Vsa    sum sa 0
Vsb    sum sb 0

* ----------------------------------------------------------------------------
* Electrode-node capacitance
* ----------------------------------------------------------------------------

* Every switch of the copy is open. Each electrode node with its pad swings
* 0 to VDD, the average that the differential charge sees, because one
* electrode falls from VDD and the other rises from 0 to the same level.
XFEC   fe_vdd 0 ce1 ce2 sum sum vr3 lo lo lo hi lo hi lo
+      hi lo hi lo hi hi hi hi hi hi frontend
Cpad1  ce1 0 {cpad}
Cpad2  ce2 0 {cpad}
Vce    ce_src 0 pwl(0 0 0.3u 0 0.31u {vdd})
Vce1   ce_src ce1 0
Vce2   ce_src ce2 0

* ----------------------------------------------------------------------------
* Unit capacitors at this corner
* ----------------------------------------------------------------------------

Vcu    cu_src 0 pwl(0 0 0.3u 0 0.31u {vdd})
Vmu    cu_src cu_top 0
XMU    cu_top 0 fe_cu
Vmh    cu_src ch_top 0
XMH    ch_top 0 fe_chalf

* ----------------------------------------------------------------------------
* Charge meters
* ----------------------------------------------------------------------------

* Each meter integrates its ammeter's current on 1 pF, so 1 V reads 1 pC.
* With a 2 ns maximum step, .meas integ read the feedback charge at tt as
* 99.3 % (99.97 % at 0.25 ns), while a meter, integrated by the simulator
* itself, reads 100.00 % at 2 ns. The meters start at 0 V because the
* leakage of the operating point would otherwise charge them to kilovolts.
.subckt meter q
Cq     q 0 1p
Rq     q 0 1T
.ends meter
Fqa    0 qa Vsa -1
Xqa    qa meter
Fqb    0 qb Vsb -1
Xqb    qb meter
Fq1    0 q1 Vce1 1
Xq1    q1 meter
Fq2    0 q2 Vce2 1
Xq2    q2 meter
Fqu    0 qu Vmu 1
Xqu    qu meter
Fqh    0 qh Vmh 1
Xqh    qh meter
.ic v(qa)=0 v(qb)=0 v(q1)=0 v(q2)=0 v(qu)=0 v(qh)=0

.csparam supply_v={vdd} cx_pf={cx*1e12} pl_edge={pl_on+edge/2}

.options klu
.tran 0.5n 10.2u 0 2n

.control
set num_threads=1
save v(qa) v(qb) v(q1) v(q2) v(qu) v(qh) v(vr3) i(Vife) i(Vce1) i(Vce2) v(vdd)
+ v(xfe.da) v(xfe.db) v(e1) v(e2)
+ v(xfe.xda.bf) v(xfe.xdb.bf) v(xfe.xda.b4) v(xfe.xdb.b4) v(xfe.xda.bc) v(xfe.xdb.bc)
run

* measured capacitors
* The off switches of the copy leak about 1.3 uA at ff_hot, so the charge
* is read 10 ns either side of the ramp and the leakage, measured before
* and after, is taken out.
meas tran q1_from find v(q1) at=0.29u
meas tran q1_to find v(q1) at=0.32u
meas tran q2_from find v(q2) at=0.29u
meas tran q2_to find v(q2) at=0.32u
meas tran leak1_low avg i(Vce1) from=0.2u to=0.29u
meas tran leak1_high avg i(Vce1) from=0.32u to=0.4u
meas tran leak2_low avg i(Vce2) from=0.2u to=0.29u
meas tran leak2_high avg i(Vce2) from=0.32u to=0.4u
let leak_pc = (leak1_low + leak2_low)*15n*1e12 + (leak1_high + leak2_high)*15n*1e12
meas tran qu_from find v(qu) at=0.29u
meas tran qu_to find v(qu) at=0.32u
meas tran qh_from find v(qh) at=0.29u
meas tran qh_to find v(qh) at=0.32u
let cp_pf = (q1_to - q1_from + q2_to - q2_from - leak_pc)/2/supply_v
let cu_pf = (qu_to - qu_from)/supply_v
let ch_pf = (qh_to - qh_from)/supply_v
let cfb2_pf = 16*cu_pf + 2*ch_pf
let ct_pf = 40*cu_pf + 2*ch_pf
let cxp_pf = cx_pf + cp_pf/2

* charge per sample, phase 2 of sample k from 0.55 to 1.1 us
let qa1 = 0
let qa0 = 0
let qb1 = 0
let qb0 = 0
let qcm = 0
* A failed measure would keep its last value, so each is cleared first and
* a failure stops the run on an undefined vector.
let k = 2
while k lt 10
  unlet qa_from qa_to qb_from qb_to
  let t_from = k*1u + 0.55u
  let t_to = k*1u + 1.1u
  meas tran qa_from find v(qa) at=$&t_from
  meas tran qa_to find v(qa) at=$&t_to
  meas tran qb_from find v(qb) at=$&t_from
  meas tran qb_to find v(qb) at=$&t_to
  let qa_k = qa_to - qa_from
  let qb_k = qb_to - qb_from
  let bit = 0
  if (k eq 2) or (k eq 4) or (k eq 6) or (k eq 7)
    let bit = 1
  end
  let qa1 = qa1 + bit*qa_k/4
  let qa0 = qa0 + (1 - bit)*qa_k/4
  let qb1 = qb1 + bit*qb_k/4
  let qb0 = qb0 + (1 - bit)*qb_k/4
  let qcm = qcm + (qa_k + qb_k)/8
  let k = k + 1
end
let qd1 = (qa1 - qb1)/2
let qd0 = (qa0 - qb0)/2
let fb_a_pct = (qa0 - qa1)/(cfb2_pf*supply_v)*100
let fb_b_pct = (qb1 - qb0)/(cfb2_pf*supply_v)*100
let fb_charge_pct = (qd0 - qd1)/(cfb2_pf*supply_v)*100
let in_charge_pct = (qd0 + qd1)/2/((cxp_pf - ct_pf)*supply_v)*100
let in_error_ff = ((qd0 + qd1)/2/supply_v - (cxp_pf - ct_pf))*1e3

* vr3 at the end of every phase of samples 1 to 9
meas tran vr3_dc find v(vr3) at=0
let tap_error_mv = 0
let k = 1
while k lt 10
  unlet vr3_end
  let t_end = k*1u + 499n
  meas tran vr3_end find v(vr3) at=$&t_end
  let error_mv = abs(vr3_end - vr3_dc)*1e3
  if error_mv gt tap_error_mv
    let tap_error_mv = error_mv
  end
  unlet vr3_end
  let t_end = k*1u + 999n
  meas tran vr3_end find v(vr3) at=$&t_end
  let error_mv = abs(vr3_end - vr3_dc)*1e3
  if error_mv gt tap_error_mv
    let tap_error_mv = error_mv
  end
  let k = k + 1
end

* plates within 0.1 % of VDD after pl in sample 6 (b = 1)
let t_pl = 6u + pl_edge
let v_low = 0.001*supply_v
let v_high = 0.999*supply_v
meas tran t_fa when v(xfe.xda.bf)=$&v_low fall=1 td=$&t_pl
meas tran t_fb when v(xfe.xdb.bf)=$&v_high rise=1 td=$&t_pl
meas tran t_4a when v(xfe.xda.b4)=$&v_low fall=1 td=$&t_pl
meas tran t_4b when v(xfe.xdb.b4)=$&v_high rise=1 td=$&t_pl
meas tran t_ca when v(xfe.xda.bc)=$&v_low fall=1 td=$&t_pl
meas tran t_cb when v(xfe.xdb.bc)=$&v_high rise=1 td=$&t_pl
let t_last = t_fa
if t_fb gt t_last
  let t_last = t_fb
end
if t_4a gt t_last
  let t_last = t_4a
end
if t_4b gt t_last
  let t_last = t_4b
end
if t_ca gt t_last
  let t_last = t_ca
end
if t_cb gt t_last
  let t_last = t_cb
end
let plate_settle_ns = (t_last - t_pl)*1e9

* tops and electrodes against the rails, samples 2 to 9
let low_v = 0
let high_v = supply_v
foreach node xfe.da xfe.db e1 e2
  unlet node_min node_max
  meas tran node_min min v($node) from=2u to=10u
  meas tran node_max max v($node) from=2u to=10u
  if node_min lt low_v
    let low_v = node_min
  end
  if node_max gt high_v
    let high_v = node_max
  end
end
let below_vss_mv = -low_v*1e3
let above_vdd_mv = (high_v - supply_v)*1e3

* front-end supply over samples 2 to 9
meas tran ife avg i(Vife) from=2u to=10u
let fe_supply_uw = ife*supply_v*1e6

let cp_ff = cp_pf*1e3
let cu_ff = cu_pf*1e3
let chalf_ff = ch_pf*1e3
let qa_b1_pc = qa1
let qa_b0_pc = qa0
let qb_b1_pc = qb1
let qb_b0_pc = qb0
let cm_charge_pc = qcm
echo "qa_b1_pc = $&qa_b1_pc"
echo "qa_b0_pc = $&qa_b0_pc"
echo "qb_b1_pc = $&qb_b1_pc"
echo "qb_b0_pc = $&qb_b0_pc"
echo "cm_charge_pc = $&cm_charge_pc"
echo "fb_charge_pct = $&fb_charge_pct"
echo "fb_a_pct = $&fb_a_pct"
echo "fb_b_pct = $&fb_b_pct"
echo "in_charge_pct = $&in_charge_pct"
echo "in_error_ff = $&in_error_ff"
echo "cp_ff = $&cp_ff"
echo "cu_ff = $&cu_ff"
echo "chalf_ff = $&chalf_ff"
echo "tap_error_mv = $&tap_error_mv"
echo "plate_settle_ns = $&plate_settle_ns"
echo "below_vss_mv = $&below_vss_mv"
echo "above_vdd_mv = $&above_vdd_mv"
echo "fe_supply_uw = $&fe_supply_uw"

* Batch mode reruns the analysis after a control block that does not quit.
quit
.endc

.end
