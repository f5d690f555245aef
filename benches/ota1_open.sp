ota1_open: OTA1 open-loop gain, transconductance and slew current
* ============================================================================
* ota1_open.sp  OTA1 gain over the output range at its operating point
* ============================================================================
* XDUT sits in unity differential feedback with its gates near VDD/9 and
* drives the loads it sees in phase 2. Its switched-capacitor CMFB node has
* no DC path, so a transient with the phases running finds the output common
* mode first. The DC sweeps then hold that common mode with a bench servo
* that pushes current into the CMFB node, and read the gain as the slope of
* the output over the input. The servo is cut off in the transient. XGM has its
* outputs held at VDD/3 and gives gm and the slew current per side.

.include ../circuits/bias.spice
.include ../circuits/ota1.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------

Vsup   supply 0 {vdd}
Rsup   supply vdd 1
Vidut  vdd vdd_dut 0

Vc3    vcm3_src 0 {vdd/3}
Rc3    vcm3_src vcm3 67.5k
Cc3    vcm3 0 5.4p
Vc9    vcm9_src 0 {vdd/9}
Rc9    vcm9_src vcm9 30k
Cc9    vcm9 0 5.4p

* each OTA takes ib from a bias block of its own
XBD    vdd 0 ibd ib2d ib3d vr3d vcm3d vcm9d vqtd bias
XBG    vdd 0 ibg ib2g ib3g vr3g vcm3g vcm9g vqtg bias
XLDD2  ib2d ib2d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDD3  ib3d ib3d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDG2  ib2g ib2g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDG3  ib3g ib3g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Phases through kit-cell drivers
* ----------------------------------------------------------------------------

Vph1   a_ph1 0 pulse(0 {vdd} 125n 1n 1n 374n 1u)
Vph2   a_ph2 0 pulse(0 {vdd} 625n 1n 1n 374n 1u)
XBph1  a_ph1 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_2
XBph2  a_ph2 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_2
XBxa   vdd   0 0 vdd vdd xa  sky130_fd_sc_hd__buf_2
XBxb   0     0 0 vdd vdd xb  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* OTA in unity feedback
* ----------------------------------------------------------------------------

Vt     vt 0 0
Evid   vid 0 vt vod 1
Bvod   vod 0 v='v(outp)-v(outn)'
Bocm   ocm 0 v='(v(outp)+v(outn))/2'
Binp   inp_src 0 v='vdd/9+v(vid)/2'
Binn   inn_src 0 v='vdd/9-v(vid)/2'
Rinp   inp_src inp 1k
Rinn   inn_src inn 1k
XDUT   vdd_dut 0 inp inn outp outn ph1 ph2 xa xb ibd vcm3 vcm9 ota1

* Cint in series with a 30 pF summing node, int2's sampling and the
* quantizer's plate
Clp    outp 0 14.5p
Cln    outn 0 14.5p

* common-mode servo for the DC sweeps, cut off by Rcm in the transient
Vcmt   cmt 0 {vdd/3}
Bcm    cms 0 v='v(ibd)+0.3*tanh(100*(v(ocm)-v(cmt)))'
Rcm    cms xdut.vcmfb 1T

* ----------------------------------------------------------------------------
* OTA with its outputs held
* ----------------------------------------------------------------------------

Vg     vg 0 0
Bgp    gp 0 v='vdd/9+v(vg)/2'
Bgn    gn 0 v='vdd/9-v(vg)/2'
Vhp    hp 0 {vdd/3}
Vhn    hn 0 {vdd/3}
XGM    vdd 0 gp gn hp hn ph1 ph2 xa xb ibg vcm3 vcm9 ota1
Bgcm   gcms 0 v='v(ibg)+0.3*tanh(1e5*(i(Vhp)+i(Vhn)))'
Rgcm   gcms xgm.vcmfb 1T

* The CMFB's floating plates need a DC path in the sweeps.
.options rshunt=1e12
.tran 1n 20u 0 10n

.control
set num_threads=1
save v(ocm) v(vod) v(vid) v(xdut.vcmfb) i(Vidut) i(Vhp) i(Vhn) v(vg)
run

* ----------------------------------------------------------------------------
* Operating point from the switched-capacitor CMFB
* ----------------------------------------------------------------------------

meas tran cm_v avg v(ocm) from=19u to=20u
meas tran cmfb_tran_v avg v(xdut.vcmfb) from=19u to=20u
meas tran ota1_idd_avg avg i(Vidut) from=19u to=20u
let ota1_idd_ua = 1e6*ota1_idd_avg
echo "ota1_idd_ua = $&ota1_idd_ua"
echo "output_cm_v = $&cm_v"
set cmfb_tran = "$&cmfb_tran_v"

* ----------------------------------------------------------------------------
* Gain over the output range
* ----------------------------------------------------------------------------

* The slopes are about 1 uV per 30 mV of output, so the sweeps solve
* tightly, and each point needs gmin stepping, so they are coarse.
option reltol=1e-6 vntol=1e-10 abstol=1e-15
alter Rcm 1
alter Rgcm 1
alter Vcmt dc = $&cm_v
dc Vt -0.45 0.45 0.03
let vodv = v(vod)
let vidv = v(vid)
let gain_db = db(abs(deriv(vodv)/deriv(vidv)))
let worst = 1000
let nearest = 1
let k = 0
let n = length(vodv)
while k < n
  if abs(vodv[k]) <= 0.42
    if gain_db[k] < worst
      let worst = gain_db[k]
    end
  end
  if abs(vodv[k]) < abs(vodv[nearest])
    let nearest = k
  end
  let k = k + 1
end
let balance = gain_db[nearest]
let cmfb_match_mv = 1000*(v(xdut.vcmfb)[nearest]-$cmfb_tran)
* a sweep that reached no point of the range prints no gain
if worst < 999
  echo "ota1_gain_db = $&worst"
  echo "ota1_gain_bal_db = $&balance"
end
echo "cmfb_match_mv = $&cmfb_match_mv"

* ----------------------------------------------------------------------------
* Transconductance and slew current
* ----------------------------------------------------------------------------

* per-side current over half the input step: the gm of one pair device
dc Vg -2m 2m 2m
let iout = (i(Vhn)-i(Vhp))/2
let last = length(iout)-1
let ota1_gm_ms = 2000*abs((iout[last]-iout[0])/(v(vg)[last]-v(vg)[0]))
echo "ota1_gm_ms = $&ota1_gm_ms"
dc Vg -0.3 0.3 0.6
let iout = (i(Vhn)-i(Vhp))/2
let ota1_slew_ua = 1e6*min(abs(iout[0]),abs(iout[1]))
echo "ota1_slew_ua = $&ota1_slew_ua"
quit
.endc
.end
