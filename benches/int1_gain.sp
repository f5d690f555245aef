int1_gain: first-integrator DC gain in switched-capacitor operation
* ============================================================================
* int1_gain.sp  int1 DC gain from output change over summing-node error
* ============================================================================
* int1 alone with its converter loads: a 30 pF MIM island per side for the
* electrodes and the full trim DAC on its summing nodes, int2's sampling
* capacitors and the quantizer's sum on its outputs, and ib1 and vr3 from the
* bias block. After ten reset samples the island steps walk the outputs out
* in four steps to about 0.42 V differential, across in eight to about
* the other sign and back in four. Each step is 1.31 pC per side, and island and
* Cint are both MIM, so the range holds at every capacitance corner.
* int1_gain_post.py reads the outputs and the summing-node and gate
* differences 20 ns before each phase 1 ends, when int1 holds and no switch
* has moved yet, and reports the lesser gain of the two chords between the
* thirds of the reads.

.include ../circuits/bias.spice
.include ../circuits/int1.spice
.include int1_loads.sp

.param vdd=1.8
* lag of one delay chain of the phase generator (phases bench: about 2.6,
* 3.5 and 5.9 ns at ff_hot, tt and ss_cold)
.param d='vdd < 1.7 ? 6n : (vdd < 1.9 ? 3.5n : 2.5n)'
.param t0=10u
.param step=43.7m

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
Vph1d  a_ph1d 0 pulse(0 {vdd} {125n+d} 1n 1n 374n 1u)
Vph2   a_ph2  0 pulse(0 {vdd} 625n 1n 1n 374n 1u)
Vph2d  a_ph2d 0 pulse(0 {vdd} {625n+d} 1n 1n 374n 1u)
Vrst   a_rst  0 pulse(0 {vdd} 125n 1n 1n 374n 1u)
Vrun   a_run  0 pwl(0 {vdd} {t0-0.1u} {vdd} {t0-0.099u} 0)
XGrst  a_rst a_run 0 0 vdd vdd g_rst sky130_fd_sc_hd__and2_1

XBph1  a_ph1  0 0 vdd vdd ph1  sky130_fd_sc_hd__buf_2
XBph1d a_ph1d 0 0 vdd vdd ph1d sky130_fd_sc_hd__buf_2
XBph2  a_ph2  0 0 vdd vdd ph2  sky130_fd_sc_hd__buf_2
XBph2d a_ph2d 0 0 vdd vdd ph2d sky130_fd_sc_hd__buf_2
XBrst  g_rst  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2
XBxa   vdd    0 0 vdd vdd xa   sky130_fd_sc_hd__buf_2
XBxb   0      0 0 vdd vdd xb   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Islands
* ----------------------------------------------------------------------------
* Sample k of the walk (k = 0 at t0) moves the plates by +step, -step or
* not at all from 500 + 3d ns to 1125 + 3d ns, so each plate returns to its
* phase-1 level once the top is back on the tap. The direction changes only
* while the plate is at rest.
Vgate  gate 0 pulse(0 1 {500n+3*d} 1n 1n 624n 1u)
Bdir   dir  0 v='(time - t0 - 500n - 3*d) < 0 ? 0 : ((time - t0 - 500n - 3*d) < 4u ? 1 : ((time - t0 - 500n - 3*d) < 12u ? -1 : ((time - t0 - 500n - 3*d) < 16u ? 1 : 0)))'
Bpla   pla  0 v='step*v(dir)*v(gate)'
Bplb   plb  0 v='-step*v(dir)*v(gate)'
Rpla   pla  pla_r 50
Rplb   plb  plb_r 50

XISA   0 sa pla_r vr3 ph1 ph2 island
XISB   0 sb plb_r vr3 ph1 ph2 island

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

XLA    0 y1a ph1 ph2 ph1d ph2d vcm3 vcm9 loads
XLB    0 y1b ph1 ph2 ph1d ph2d vcm3 vcm9 loads

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

XDUT   vdd 0 sa sb y1a y1b ph1 ph2 rst xa xb ib1 vr3 vcm3 vcm9 int1

* ----------------------------------------------------------------------------
* Record
* ----------------------------------------------------------------------------

* differences as nodes, because ngspice saves no v(a,b) of saved nodes
Bydiff ydiff 0 v=v(y1a)-v(y1b)
Bsdiff sdiff 0 v=v(sa)-v(sb)
Bgdiff gdiff 0 v=v(xdut.ga)-v(xdut.gb)

.options reltol=1e-4 vntol=1e-7
.tran 1n {t0+17.2u} 0 5n

.control
set num_threads=1
save v(ph1) v(ydiff) v(sdiff) v(gdiff)
run
wrdata int1_gain.txt v(ph1) v(ydiff) v(sdiff) v(gdiff)
quit
.endc
.end
