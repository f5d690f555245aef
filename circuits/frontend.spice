* ============================================================================
* frontend.spice  excitation, island and capacitor DACs
* ============================================================================
* Every capacitor is built from one unit Cu = 0.235 pF (10.69 um square) and
* its half (10.69 x 5.27 um), so the trim and feedback DACs track each other
* over the MIM corners.
*
* The DAC top plates sit on vr3 (VDD/3) in phase 1 and on the summing node
* in phase 2, so every top-plate switch is an nMOS with about 1 V of
* overdrive. Only the island switch, which meets an electrode at a rail, is a
* transmission gate. The plates move once per sample, after the island has
* joined the electrode to its DAC, so the electrode and trim charges cancel
* on the island and only their difference reaches the summing node.

* ----------------------------------------------------------------------------
* Unit cells
* ----------------------------------------------------------------------------
.subckt fe_cu top bot
XC1   top   bot   sky130_fd_pr__cap_mim_m3_1 w=10.69 l=10.69
.ends fe_cu

.subckt fe_chalf top bot
XC1   top   bot   sky130_fd_pr__cap_mim_m3_1 w=10.69 l=5.27
.ends fe_chalf

* ----------------------------------------------------------------------------
* Plate drivers
* ----------------------------------------------------------------------------
* A plate follows in AND en, so a trim bit that is off never toggles. The
* final stages are sized by their on-resistance at ss_cold (0.88 kohm um for
* nMOS, 4.9 kohm um for pMOS at 50 mV), which puts the feedback, bit 4 and C0
* plates within 0.1 % of VDD 73 ns after pl at ss_cold and 27 ns at ff_hot
* in fe_charge. Much faster plates would outrun the island switch.

* up to 4 Cu
.subckt fe_drvs VDD VSS en in out
* gate: minimum
XN1   mid   en    x1    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2   x1    in    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1   mid   en    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2   mid   in    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* final: 2.1 and 4.9 kohm into 1 pF
XN3   out   mid   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3   out   mid   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fe_drvs

* 8 Cu
.subckt fe_drvm VDD VSS en in out
* gate: minimum
XN1   mid   en    x1    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2   x1    in    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1   mid   en    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2   mid   in    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* final: 2.1 and 3.1 kohm into 2.1 pF
XN3   out   mid   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3   out   mid   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
.ends fe_drvm

* 16 and 17 Cu
.subckt fe_drvl VDD VSS en in out
* gate: minimum
XN1   mid   en    x1    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2   x1    in    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1   mid   en    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2   mid   in    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* final: 1.0 and 1.5 kohm into 4.5 pF
XN3   out   mid   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3   out   mid   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
.ends fe_drvl

* ----------------------------------------------------------------------------
* Control buffer
* ----------------------------------------------------------------------------
.subckt fe_buf VDD VSS in out out_n
* first stage: light load on the logic
XN1   out_n in    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1   out_n in    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage: two 24 um gates in under 1 ns
XN2   out   out_n VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2   out   out_n VDD   VDD   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fe_buf

* ----------------------------------------------------------------------------
* One side of the capacitor DACs
* ----------------------------------------------------------------------------
* Per side: C0 = 1 Cu plus the Cu/2 search cell, binary trim 1 to 16 Cu, and
* a feedback DAC of 2 Cfb = 17 Cu. The C0 and feedback drivers take VDD as
* their enable so that every plate sees the same gate delay.
.subckt fe_dac VDD VSS top p f t0 t1 t2 t3 t4 th

* drivers
XDC   VDD VSS VDD p   bc  fe_drvs
XDH   VDD VSS th  p   bh  fe_drvs
XD0   VDD VSS t0  p   b0  fe_drvs
XD1   VDD VSS t1  p   b1  fe_drvs
XD2   VDD VSS t2  p   b2  fe_drvs
XD3   VDD VSS t3  p   b3  fe_drvm
XD4   VDD VSS t4  p   b4  fe_drvl
XDF   VDD VSS VDD f   bf  fe_drvl

* C0 and search cell
XC0   top bc  fe_cu
XCH   top bh  fe_chalf

* binary trim
XT0   top b0  fe_cu
XT1a  top b1  fe_cu
XT1b  top b1  fe_cu
XT2a  top b2  fe_cu
XT2b  top b2  fe_cu
XT2c  top b2  fe_cu
XT2d  top b2  fe_cu
XT3a  top b3  fe_cu
XT3b  top b3  fe_cu
XT3c  top b3  fe_cu
XT3d  top b3  fe_cu
XT3e  top b3  fe_cu
XT3f  top b3  fe_cu
XT3g  top b3  fe_cu
XT3h  top b3  fe_cu
XT4a  top b4  fe_cu
XT4b  top b4  fe_cu
XT4c  top b4  fe_cu
XT4d  top b4  fe_cu
XT4e  top b4  fe_cu
XT4f  top b4  fe_cu
XT4g  top b4  fe_cu
XT4h  top b4  fe_cu
XT4i  top b4  fe_cu
XT4j  top b4  fe_cu
XT4k  top b4  fe_cu
XT4l  top b4  fe_cu
XT4m  top b4  fe_cu
XT4n  top b4  fe_cu
XT4o  top b4  fe_cu
XT4p  top b4  fe_cu

* feedback DAC
XF1   top bf  fe_cu
XF2   top bf  fe_cu
XF3   top bf  fe_cu
XF4   top bf  fe_cu
XF5   top bf  fe_cu
XF6   top bf  fe_cu
XF7   top bf  fe_cu
XF8   top bf  fe_cu
XF9   top bf  fe_cu
XF10  top bf  fe_cu
XF11  top bf  fe_cu
XF12  top bf  fe_cu
XF13  top bf  fe_cu
XF14  top bf  fe_cu
XF15  top bf  fe_cu
XF16  top bf  fe_cu
XF17  top bf  fe_chalf
XF18  top bf  fe_chalf

* wire load (estimate)
CWbf  bf  VSS 80f
* wire load (estimate)
CWb4  b4  VSS 80f
* wire load (estimate)
CWb3  b3  VSS 40f
* wire load (estimate)
CWb2  b2  VSS 20f
.ends fe_dac

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
.subckt frontend VDD VSS e1 e2 sa sb vr3 ph1 ph2 isl e1u_n e1d e2u_n e2d
+ pa pb fa fb t0 t1 t2 t3 t4 th

* control buffers
XB1   VDD VSS ph1   p1    p1_n  fe_buf
XB2   VDD VSS ph2   p2    p2_n  fe_buf
XB3   VDD VSS isl   i1    i1_n  fe_buf
XB4   VDD VSS e1u_n u1_n  u1    fe_buf
XB5   VDD VSS e1d   d1    d1_n  fe_buf
XB6   VDD VSS e2u_n u2_n  u2    fe_buf
XB7   VDD VSS e2d   d2    d2_n  fe_buf

* excitation: kept small because their junctions add to Cp; the front end
* adds 79 fF to each 1 pF pad at tt in fe_charge
XPE1  e1    u1_n  VDD   VDD   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XNE1  e1    d1    VSS   VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPE2  e2    u2_n  VDD   VDD   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XNE2  e2    d2    VSS   VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* island: the electrode starts at a rail, so a transmission gate. It joins
* the electrode before the plates move, and in fe_charge the tops and
* electrodes stayed within 32 mV below VSS and 17 mV above VDD.
XNI1  e1    i1    da    VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPI1  e1    i1_n  da    VDD   sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XNI2  e2    i1    db    VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPI2  e2    i1_n  db    VDD   sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* tops to vr3 in phase 1: 97 ohm at VDD/3 at ss_cold, where the returning
* plates drive their charge through it
XNT1  da    p1    vr3   VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNT2  db    p1    vr3   VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

* island to the summing node in phase 2: same size, near VDD/3 as well
XNS1  da    p2    sa    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNS2  db    p2    sb    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

* capacitor DACs
XDA   VDD VSS da pa fa t0 t1 t2 t3 t4 th fe_dac
XDB   VDD VSS db pb fb t0 t1 t2 t3 t4 th fe_dac

* wire load (estimate)
CWe1  e1    VSS   50f
* wire load (estimate)
CWe2  e2    VSS   50f
* wire load (estimate)
CWda  da    VSS   0.2p
* wire load (estimate)
CWdb  db    VSS   0.2p
* wire load (estimate)
CWr3  vr3   VSS   0.1p

.ends frontend
