* ============================================================================
* int1.spice  chopped differential charge integrator
* ============================================================================
* Cint_a and Cint_b exchange their summing-node ends when the chopper state
* changes, and the output chopper keeps the loop negative, so each capacitor
* collects charge of one sign and y1a, y1b keep their polarity. Both summing
* nodes sit at the same virtual ground, so the exchange moves no node.

.include ota1.spice

.subckt int1 VDD VSS sa sb y1a y1b ph1 ph2 rst xa xb ib vcm vcm3 vcm9

* ----------------------------------------------------------------------------
* OTA and level shift
* ----------------------------------------------------------------------------
XOTA  VDD VSS ga gb oa ob ph1 ph2 ib vcm3 ota1
* 4 pF per side keeps 94 % of the summing-node swing at the 0.3 pF pair gate
XCC1a sa    ga    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCC1b sa    ga    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCC2a sb    gb    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCC2b sb    gb    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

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
* nMOS only: the nodes sit at VDD/2, where a pMOS is off at ss_cold
XSX1  ta    xa    sa    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
XSX2  tb    xa    sb    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
XSX3  ta    xb    sb    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
XSX4  tb    xb    sa    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

* ----------------------------------------------------------------------------
* Output chopper
* ----------------------------------------------------------------------------
* ob falls when ga rises, so it drives the capacitor on sa
XSO1  y1a   xa    ob    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
XSO2  y1b   xa    oa    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
XSO3  y1a   xb    oa    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
XSO4  y1b   xb    ob    VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

* ----------------------------------------------------------------------------
* Reset in ph1 of the first sample
* ----------------------------------------------------------------------------
XSR1  sa    rst   vcm   VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR2  sb    rst   vcm   VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* outputs shorted, not tied to vcm3: the CMFB keeps setting their common
* mode, and no output current flows into the reference ladder
XSR3  y1a   rst   y1b   VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate refresh: small, because it leaks onto a floating gate for 1 ms
XSR5  ga    rst   vcm9  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSR6  gb    rst   vcm9  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Wire loads (estimate)
* ----------------------------------------------------------------------------
* wire load (estimate)
CWsa  sa    VSS   0.3p
* wire load (estimate)
CWsb  sb    VSS   0.3p
* wire load (estimate)
CWy1a y1a   VSS   0.2p
* wire load (estimate)
CWy1b y1b   VSS   0.2p
* wire load (estimate)
CWga  ga    VSS   20f
* wire load (estimate)
CWgb  gb    VSS   20f

.ends int1
