* ============================================================================
* int1.spice  chopped differential charge integrator
* ============================================================================
* Cint_a and Cint_b exchange their summing-node ends when the chopper state
* changes, and OTA1's own chopper keeps the loop negative, so each capacitor
* collects charge of one sign and y1a, y1b keep their polarity. Both summing
* nodes sit at the same virtual ground near VDD/3, so the exchange moves no
* node.

.include ota1.spice

.subckt int1 VDD VSS sa sb y1a y1b ph1 ph2 rst xa xb ib vr3 vcm3 vcm9

* ----------------------------------------------------------------------------
* OTA and level shift
* ----------------------------------------------------------------------------
* y1a is the OTA's inverting output for ga while xa is high
XOTA  VDD VSS ga gb y1b y1a ph1 ph2 xa xb ib vcm3 vcm9 ota1
* 4 pF per side passes about 84 % of a summing-node step to the pair gate.
* The top plate faces the gate, so the bottom plate's substrate capacitance
* loads the summing node and not the gate.
XCC1a ga    sa    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCC1b ga    sa    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCC2a gb    sb    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCC2b gb    sb    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Phase-1 output load
* ----------------------------------------------------------------------------
* In phase 1 only Cint and a small summing-node capacitance close the loop,
* so its crossover sits near OTA1's fold-node pole. These capacitors load the
* outputs in phase 1 alone, their plates float in phase 2, and the charge
* they take comes from OTA1's outputs, not from the summing nodes.
XCXa  y1a   xpa   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCXb  y1a   xpa   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCXc  y1b   xpb   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCXd  y1b   xpb   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* plates to VSS in phase 1, floating in phase 2
XSPa  xpa   ph1   VSS   VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPb  xpb   ph1   VSS   VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Integrating capacitors, 4 x 6.24 pF each
* ----------------------------------------------------------------------------
XCIa1 ta    y1a   sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7
XCIa2 ta    y1a   sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7
XCIa3 ta    y1a   sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7
XCIa4 ta    y1a   sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7
XCIb1 tb    y1b   sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7
XCIb2 tb    y1b   sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7
XCIb3 tb    y1b   sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7
XCIb4 tb    y1b   sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7

* ----------------------------------------------------------------------------
* Capacitor exchange at the summing nodes
* ----------------------------------------------------------------------------
* nMOS at VDD/3, where they keep their drive at ss_cold; xa and xb break
* before they make
XSX1  ta    xa    sa    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSX2  tb    xa    sb    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSX3  ta    xb    sb    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSX4  tb    xb    sa    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Reset in ph1 of the first sample
* ----------------------------------------------------------------------------
* summing nodes to the buffered tap, a 10 ns time constant at ss_cold
XSR1  sa    rst   vr3   VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSR2  sb    rst   vr3   VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Outputs are shorted, not tied to vcm3, so the CMFB keeps setting their
* common mode and no output current flows into the reference ladder.
XSR3  y1a   rst   y1b   VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate refresh: small, because it leaks onto a floating gate for 1 ms
XSR5  ga    rst   vcm9  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSR6  gb    rst   vcm9  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends int1
