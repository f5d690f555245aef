* ============================================================================
* frontend.spice  excitation switches, trim DAC and feedback DAC
* ============================================================================
* Every capacitor is built from one unit Cu = 0.235 pF (10.69 um square) and
* its half (10.69 x 5.27 um), so the trim and feedback DACs track each other
* over the MIM corners. Per side: C0 = 9.5 Cu fixed plus the Cu/2 search cell,
* binary trim 1..16 Cu, and Cfb = 8.5 Cu = 2 pF.
*
* Between phase 1 and phase 2 each electrode is first joined to its DAC top
* plates while the plates move, so that the electrode and trim charges, each
* up to 15 pC, cancel on that island. Only their difference then reaches the
* summing node in ph2. Sent there one after the other, they kicked the OTA
* gate below ground.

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
* Bottom-plate drivers
* ----------------------------------------------------------------------------
* The final stages are long, so a plate settles with a time constant of
* 10 to 20 ns. It then moves well after the island switch has joined the
* electrode to the top plates, and the tops never leave the rails.

* large: up to 4 pF
.subckt fe_drvl VDD VSS in out
XN1   mid   in    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP1   mid   in    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2   out   mid   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP2   out   mid   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
.ends fe_drvl

* small: up to 1 pF
.subckt fe_drvs VDD VSS in out
XN1   mid   in    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP1   mid   in    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2   out   mid   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2   out   mid   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fe_drvs

* control buffer with both polarities for transmission gates
.subckt fe_buf VDD VSS in out out_n
XN1   out_n in    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1   out_n in    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2   out   out_n VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2   out   out_n VDD   VDD   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fe_buf

* island switch control: high while neither ph1 nor ph1d is
.subckt fe_island VDD VSS ph1 ph1d out out_n
XN1   nr    ph1   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN2   nr    ph1d  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP1   mid   ph1   VDD   VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2   nr    ph1d  mid   VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3   out_n nr    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3   out_n nr    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4   out   out_n VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4   out   out_n VDD   VDD   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fe_island

* ----------------------------------------------------------------------------
* One side of the capacitor DACs
* ----------------------------------------------------------------------------
.subckt fe_dac VDD VSS top tc t0 t1 t2 t3 t4 th f

* drivers
XDC   VDD VSS tc  bc  fe_drvl
XD4   VDD VSS t4  b4  fe_drvl
XD3   VDD VSS t3  b3  fe_drvl
XD2   VDD VSS t2  b2  fe_drvs
XD1   VDD VSS t1  b1  fe_drvs
XD0   VDD VSS t0  b0  fe_drvs
XDH   VDD VSS th  bh  fe_drvs
XDF   VDD VSS f   bf  fe_drvl

* C0, 9.5 Cu
XC0a  top bc  fe_cu
XC0b  top bc  fe_cu
XC0c  top bc  fe_cu
XC0d  top bc  fe_cu
XC0e  top bc  fe_cu
XC0f  top bc  fe_cu
XC0g  top bc  fe_cu
XC0h  top bc  fe_cu
XC0i  top bc  fe_cu
XC0j  top bc  fe_chalf

* search cell, Cu/2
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

* feedback DAC, 8.5 Cu
XF1   top bf  fe_cu
XF2   top bf  fe_cu
XF3   top bf  fe_cu
XF4   top bf  fe_cu
XF5   top bf  fe_cu
XF6   top bf  fe_cu
XF7   top bf  fe_cu
XF8   top bf  fe_cu
XF9   top bf  fe_chalf

* wire load (estimate)
CWb   bc  VSS 50f
.ends fe_dac

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
.subckt frontend VDD VSS e1 e2 sa sb vcm ph1 ph1d ph2 e1u_n e1d e2u_n e2d
+ tca ta0 ta1 ta2 ta3 ta4 tha tcb tb0 tb1 tb2 tb3 tb4 thb fa fb

* control buffers
XB1   VDD VSS ph1   p1    p1_n  fe_buf
XB2   VDD VSS ph2   p2    p2_n  fe_buf
XB3   VDD VSS ph1 ph1d isl isl_n fe_island
XB4   VDD VSS e1u_n u1_n  u1    fe_buf
XB5   VDD VSS e1d   d1    d1_n  fe_buf
XB6   VDD VSS e2u_n u2_n  u2    fe_buf
XB7   VDD VSS e2d   d2    d2_n  fe_buf

* excitation: 17 pF per electrode node settles in a few ns; kept small
* because their junctions add to the pad capacitance
XPE1  e1    u1_n  VDD   VDD   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XNE1  e1    d1    VSS   VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPE2  e2    u2_n  VDD   VDD   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XNE2  e2    d2    VSS   VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* island: electrode to its DAC top plates from ph1d falling to ph1 rising;
* with 7 pF in series it settles in 2 to 3 ns, faster than any plate
XNI1  e1    isl   da    VSS   sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XPI1  e1    isl_n da    VDD   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XNI2  e2    isl   db    VSS   sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XPI2  e2    isl_n db    VDD   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* DAC top plates: VDD/2 in ph1, summing node in ph2, carrying the electrode
XNT1  da    p1    vcm   VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT1  da    p1_n  vcm   VDD   sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNT2  db    p1    vcm   VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT2  db    p1_n  vcm   VDD   sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNT3  da    p2    sa    VSS   sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPT3  da    p2_n  sa    VDD   sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNT4  db    p2    sb    VSS   sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPT4  db    p2_n  sb    VDD   sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* capacitor DACs
XDA   VDD VSS da tca ta0 ta1 ta2 ta3 ta4 tha fa fe_dac
XDB   VDD VSS db tcb tb0 tb1 tb2 tb3 tb4 thb fb fe_dac

* wire load (estimate)
CWe1  e1    VSS   50f
* wire load (estimate)
CWe2  e2    VSS   50f
* wire load (estimate)
CWda  da    VSS   0.2p
* wire load (estimate)
CWdb  db    VSS   0.2p

.ends frontend
