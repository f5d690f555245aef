* ============================================================================
* ota1.spice  first-integrator folded-cascode OTA with SC CMFB
* ============================================================================
* Input gates sit near VDD/9 behind int1's level-shift capacitors, so the
* pMOS pair keeps about 0.3 V across its tail at ss_cold and 1.62 V.

.subckt ota1 VDD VSS inp inn outp outn ph1 ph2 ib vcm3

* ----------------------------------------------------------------------------
* Bias reference, ib sinks 10 uA
* ----------------------------------------------------------------------------
* pMOS master, 1 uA/square
XMB0  ib    ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nMOS reference branch, 5 uA into vbn1 at the sinks' 2 uA/square
XMB1  vbn1  ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2  vbn1  vbn1  VSS   VSS   sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* nMOS cascode gate: a 10 uA/square diode puts the fold nodes near 0.25 V
XMB3  vbn2  ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB4  vbn2  vbn2  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.12 as=0.12 pd=1.68 ps=1.68
* pMOS cascode gate: a 6 uA/square diode leaves 0.3 V on the sources
XMB6  vbp2  vbn1  VSS   VSS   sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMB7  vbp2  vbp2  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.85 l=1 ad=0.25 as=0.25 pd=2.28 ps=2.28

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
* tail 64 uA, 6.4 x master; wide so it stays saturated with 0.3 V at ss_cold
XM0   tail  ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.6 as=18.6 pd=129 ps=129
* pair near weak inversion: gm about 0.6 mS at 32 uA, short L for low |Vgs|
XM1   fa    inp   tail  VDD   sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=161 ps=161
XM2   fb    inn   tail  VDD   sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=161 ps=161

* ----------------------------------------------------------------------------
* Folded cascode branches, 32 uA each
* ----------------------------------------------------------------------------
* sinks 64 uA each, gate driven by the CMFB
XM3   fa    vcmfb VSS   VSS   sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=65 ps=65
XM4   fb    vcmfb VSS   VSS   sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=65 ps=65
* nMOS cascodes, wide for a low saturation voltage at the 0.35 V output swing
XM5   outn  vbn2  fa    VSS   sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
XM6   outp  vbn2  fb    VSS   sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
* pMOS current sources, 3.2 x master
XM7   pa    ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=65 ps=65
XM8   pb    ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=65 ps=65
XM9   outn  vbp2  pa    VDD   sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.3 as=9.3 pd=65 ps=65
XM10  outp  vbp2  pb    VDD   sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.3 as=9.3 pd=65 ps=65

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* sense caps hold vcmfb - vcm_out; refresh caps carry vbn1 - vcm3 every ph1
XCS1  outp  vcmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCS2  outn  vcmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCR1  ra    rb    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCR2  rc    rd    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XS1   ra    ph1   vcm3  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS2   rb    ph1   vbn1  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS3   rc    ph1   vcm3  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS4   rd    ph1   vbn1  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS5   ra    ph2   outp  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS6   rb    ph2   vcmfb VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS7   rc    ph2   outn  VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS8   rd    ph2   vcmfb VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends ota1
