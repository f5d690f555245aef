* ============================================================================
* int2.spice  second integrator with current-mirror OTA
* ============================================================================

* ----------------------------------------------------------------------------
* OTA2, fully differential current mirror with pMOS input
* ----------------------------------------------------------------------------
* inp is the non-inverting input for outp. The output sources take their
* gate from the common-mode feedback node cmc, which the switched capacitors
* hold near the reference diode's gate bp.
.subckt ota2 VDD VSS inp inn outp outn bp cmc

* tail, 4 uA
XPT1  tail  bp    VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT2  tail  bp    VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT3  tail  bp    VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT4  tail  bp    VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* The pair sits in its own well tied to the tail. Body effect would otherwise
* raise its source-gate voltage and push the tail device out of saturation
* at ss_cold.
XPI1  da    inp   tail  tail  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPI2  db    inn   tail  tail  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror diodes
XND1  da    da    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND2  da    da    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3  db    db    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND4  db    db    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sinks, mirror ratio 2
XNA1  outp  da    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2  outp  da    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA3  outp  da    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA4  outp  da    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1  outn  db    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2  outn  db    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3  outn  db    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB4  outn  db    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sources, 4 uA each at cmc = bp
XPA1  outp  cmc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA2  outp  cmc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA3  outp  cmc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA4  outp  cmc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1  outn  cmc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2  outn  cmc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3  outn  cmc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB4  outn  cmc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire load (estimate)
CWda  da    VSS   5f
* wire load (estimate)
CWdb  db    VSS   5f
* wire load (estimate)
CWcm  cmc   VSS   10f
.ends ota2

* ----------------------------------------------------------------------------
* Second integrator
* ----------------------------------------------------------------------------
.subckt int2 VDD VSS y1a y1b y2a y2b ph1 ph2 ph1d ph2d rst ib vcm3 vcm9

* reference diode, 2 uA from ib
XPR1  ib    ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPR2  ib    ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sa2 drives y2a inverted, so the integrating capacitors close the loop
XOTA  VDD VSS sb2 sa2 y2a y2b ib cmc ota2

* ----------------------------------------------------------------------------
* Sampling capacitors, 3 x 0.2 pF per side
* ----------------------------------------------------------------------------
XCSa1 qa    pa    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSa2 qa    pa    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSa3 qa    pa    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSb1 qb    pb    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSb2 qb    pb    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSb3 qb    pb    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ----------------------------------------------------------------------------
* Integrating capacitors, 10 x 0.2 pF per side
* ----------------------------------------------------------------------------
XCIa1 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa2 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa3 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa4 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa5 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa6 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa7 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa8 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa9 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIa0 sa2   y2a   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb1 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb2 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb3 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb4 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb5 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb6 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb7 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb8 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb9 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIb0 sb2   y2b   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ----------------------------------------------------------------------------
* Bottom-plate switches
* ----------------------------------------------------------------------------
* ph1 opens the summing-side plate before ph1d releases the input side
XS1a  y1a   ph1d  pa    VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1b  y1b   ph1d  pb    VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2a  qa    ph1   vcm9  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2b  qb    ph1   vcm9  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3a  pa    ph2d  vcm3  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3b  pb    ph2d  vcm3  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4a  qa    ph2   sa2   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4b  qb    ph2   sb2   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Common-mode feedback, 0.1 pF sense and 0.05 pF refresh per side
* ----------------------------------------------------------------------------
XCCa  cmc   y2a   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCCb  cmc   y2b   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRa  ra    ya    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRb  rb    yb    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* refresh in ph1, share in ph2
XSC1a ya    ph1   vcm3  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC1b yb    ph1   vcm3  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC2a ra    ph1   ib    VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC2b rb    ph1   ib    VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC3a ya    ph2   y2a   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC3b yb    ph2   y2b   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC4a ra    ph2   cmc   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC4b rb    ph2   cmc   VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Reset in ph1 of the first sample
* ----------------------------------------------------------------------------
* cmc is set to the reference diode's gate as well, so the output sources
* restart at their nominal current and the refresh has little to correct.
XSRa  sa2   rst   vcm9  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRb  sb2   rst   vcm9  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs shorted rather than tied to vcm3, so that no mismatch current of
* the output stage flows into the reference ladder
XSRc  y2a   rst   y2b   VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRm  cmc   rst   ib    VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* wire load (estimate)
CWsa  sa2   VSS   10f
* wire load (estimate)
CWsb  sb2   VSS   10f
* wire load (estimate)
CWpa  pa    VSS   10f
* wire load (estimate)
CWpb  pb    VSS   10f
* wire load (estimate)
CWqa  qa    VSS   5f
* wire load (estimate)
CWqb  qb    VSS   5f
.ends int2
