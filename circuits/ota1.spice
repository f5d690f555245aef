* ============================================================================
* ota1.spice  first-integrator folded-cascode OTA with SC CMFB
* ============================================================================
* The chopper sits inside the OTA at the low-voltage nodes below and above
* the cascodes, where its switches keep more than 1.3 V of drive at every
* output level. It swaps the pair and sink currents and the pMOS load
* currents between the two output branches. While xa is high outn falls
* when inp rises, while xb is high outp does. Both switch sets make before
* they break, so for one lag the branches are shorted and the outputs hold.
*
* The low output leaves about 0.33 V for the nMOS stack at ss_cold. Long
* cascodes and sinks bought gain there only with a fold-node pole so low
* that the phase-1 loop rang, so each nMOS cascode is short and regulated
* by a small booster that holds its source at vcm9.

.subckt ota1 VDD VSS inp inn outp outn ph1 ph2 xa xb ib vcm3 vcm9

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Every pMOS mirror uses 5/1 fingers and every nMOS mirror 10/1 fingers, so
* that their ratios hold across the corners.
* master diode, 2.5 uA a finger at the 10 uA of ib (tt)
XMB0  ib    ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=20   l=1    nf=4  ad=5.8    as=5.8    pd=40.58   ps=40.58
* sink reference, one finger each
XMB1  vbn1  ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1  ad=1.45   as=1.45   pd=10.58   ps=10.58
XMB2  vbn1  vbn1  VSS   VSS   sky130_fd_pr__nfet_01v8 w=10   l=1    nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
* pMOS cascode gate, a dense diode: 0.19 V across the loads at ss_cold, 0.3 V at tt
XMB6  vbp2  vbn1  VSS   VSS   sky130_fd_pr__nfet_01v8 w=10   l=1    nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMB7  vbp2  vbp2  VDD   VDD   sky130_fd_pr__pfet_01v8 w=1    l=4    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
* 48 fingers: 35 uA a side of slew at ss_cold with ib at 0.64 of tt
XM0   tail  ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=240  l=1    nf=48 ad=69.6   as=69.6   pd=480.58  ps=480.58
* near weak inversion for gm/I, own well on the tail for headroom at 1.62 V
XM1   da    inp   tail  tail  sky130_fd_pr__pfet_01v8 w=250  l=0.7  nf=10 ad=72.5   as=72.5   pd=500.58  ps=500.58
XM2   db    inn   tail  tail  sky130_fd_pr__pfet_01v8 w=250  l=0.7  nf=10 ad=72.5   as=72.5   pd=500.58  ps=500.58

* ----------------------------------------------------------------------------
* Sinks, nMOS chopper and cascodes
* ----------------------------------------------------------------------------
* 53 fingers: 5 % above the tail, so neither cascode turns off in a slew
XM3   da    vbn1  VSS   VSS   sky130_fd_pr__nfet_01v8 w=530  l=1    nf=53 ad=153.7  as=153.7  pd=1060.6  ps=1060.6
XM4   db    vbn1  VSS   VSS   sky130_fd_pr__nfet_01v8 w=530  l=1    nf=53 ad=153.7  as=153.7  pd=1060.6  ps=1060.6
* fold nodes near VDD/9 leave these switches 1.4 V of drive
XSN1  da    xbn   ca    VSS   sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
XSN2  db    xbn   cb    VSS   sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
XSN3  da    xan   cb    VSS   sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
XSN4  db    xan   ca    VSS   sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
* short, so the fold-node pole stays well above the phase-1 crossover
XM5   outn  vga   ca    VSS   sky130_fd_pr__nfet_01v8 w=200  l=0.5  nf=10 ad=58     as=58     pd=400.58  ps=400.58
XM6   outp  vgb   cb    VSS   sky130_fd_pr__nfet_01v8 w=200  l=0.5  nf=10 ad=58     as=58     pd=400.58  ps=400.58

* ----------------------------------------------------------------------------
* Cascode boosters
* ----------------------------------------------------------------------------
* one finger of tail each; the output falls when the cascode source rises
XBT1  bta   ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1  ad=1.45   as=1.45   pd=10.58   ps=10.58
XBA1  vga   ca    bta   bta   sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
XBA2  bda   vcm9  bta   bta   sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
XBA3  bda   bda   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=2    nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XBA4  vga   bda   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=2    nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XBT2  btb   ib    VDD   VDD   sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1  ad=1.45   as=1.45   pd=10.58   ps=10.58
XBB1  vgb   cb    btb   btb   sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
XBB2  bdb   vcm9  btb   btb   sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58
XBB3  bdb   bdb   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=2    nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XBB4  vgb   bdb   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=2    nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58

* ----------------------------------------------------------------------------
* pMOS loads, pMOS chopper and cascodes
* ----------------------------------------------------------------------------
* 27 fingers carry the sink less half the tail with vcmfb at ib
XM7   pa    vcmfb VDD   VDD   sky130_fd_pr__pfet_01v8 w=135  l=1    nf=27 ad=39.15  as=39.15  pd=270.58  ps=270.58
XM8   pb    vcmfb VDD   VDD   sky130_fd_pr__pfet_01v8 w=135  l=1    nf=27 ad=39.15  as=39.15  pd=270.58  ps=270.58
* sources near VDD - 0.3 V, so gates at VSS drive them hard
XSP1  pa    xb    qa    VDD   sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=1  ad=5.8    as=5.8    pd=40.58   ps=40.58
XSP2  pb    xb    qb    VDD   sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=1  ad=5.8    as=5.8    pd=40.58   ps=40.58
XSP3  pa    xa    qb    VDD   sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=1  ad=5.8    as=5.8    pd=40.58   ps=40.58
XSP4  pb    xa    qa    VDD   sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=1  ad=5.8    as=5.8    pd=40.58   ps=40.58
* wide for a low saturation voltage under the high output
XM9   outn  vbp2  qa    VDD   sky130_fd_pr__pfet_01v8 w=100  l=1    nf=10 ad=29     as=29     pd=200.58  ps=200.58
XM10  outp  vbp2  qb    VDD   sky130_fd_pr__pfet_01v8 w=100  l=1    nf=10 ad=29     as=29     pd=200.58  ps=200.58

* ----------------------------------------------------------------------------
* Chopper phase inverters
* ----------------------------------------------------------------------------
* The nMOS switches take inverted controls, so they make before they break
* like the pMOS ones, and no cascode source floats while xa and xb are low.
XIA1  xan   xa    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XIA2  xan   xa    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XIB1  xbn   xb    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XIB2  xbn   xb    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* Sense caps hold vcmfb - vcm_out and refresh caps carry ib - vcm3 every ph1,
* so the outputs settle at vcm3 when the loads sit at the master's gate.
* Refresh caps as large as the sense caps halve a common-mode error each
* sample.
XCS1  outp  vcmfb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCS2  outn  vcmfb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCR1  ra    rb    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCR2  rc    rd    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XS1   ra    ph1   vcm3  VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.15   as=0.15   pd=1.58    ps=1.58
XS2   rb    ph1   ib    VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.15   as=0.15   pd=1.58    ps=1.58
XS3   rc    ph1   vcm3  VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.15   as=0.15   pd=1.58    ps=1.58
XS4   rd    ph1   ib    VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.15   as=0.15   pd=1.58    ps=1.58
XS5   ra    ph2   outp  VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.15   as=0.15   pd=1.58    ps=1.58
XS6   rb    ph2   vcmfb VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.15   as=0.15   pd=1.58    ps=1.58
XS7   rc    ph2   outn  VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.15   as=0.15   pd=1.58    ps=1.58
XS8   rd    ph2   vcmfb VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.15   as=0.15   pd=1.58    ps=1.58

.ends ota1
