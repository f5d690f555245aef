* ============================================================================
* bias.spice  beta-multiplier bias and reference ladder
* ============================================================================

.subckt bias VDD VSS ib1 ib2 ib3 vcm vcm3 vcm9 vqt

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

XPL   ngate        pgate  VDD          VDD  sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR   pgate        pgate  VDD          VDD  sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

XNL   ngate        ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNR1  pgate        ngate  degeneration VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNR2  pgate        ngate  degeneration VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNR3  pgate        ngate  degeneration VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNR4  pgate        ngate  degeneration VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XRS   degeneration VSS    VSS  sky130_fd_pr__res_high_po w=0.35 l=27

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The detector compares a mirrored copy of the core current with a weak
* pull-up, so it trips on current rather than on a threshold voltage. Four
* l=8 devices in series form the pull-up because the w=0.42 l=20 pMOS bin
* has a negative Pclm at ss.
XSU1  pull1        VSS    VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2  pull2        VSS    pull1        VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3  pull3        VSS    pull2        VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4  start        VSS    pull3        VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD   start        ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSK   pgate        start  VSS          VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Current outputs
* ----------------------------------------------------------------------------

XO11  ib1          ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO12  ib1          ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO13  ib1          ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO14  ib1          ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO15  ib1          ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO2   ib2          ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO3   ib3          ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------

* 18 equal units, taps at 2, 6, 9 and 12
XL1   VSS          tap1   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL2   tap1         vcm9   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL3   vcm9         tap3   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL4   tap3         tap4   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL5   tap4         tap5   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL6   tap5         vcm3   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL7   vcm3         tap7   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL8   tap7         tap8   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL9   tap8         vcm    VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL10  vcm          tap10  VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL11  tap10        tap11  VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL12  tap11        vqt    VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL13  vqt          tap13  VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL14  tap13        tap14  VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL15  tap14        tap15  VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL16  tap15        tap16  VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL17  tap16        tap17  VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL18  tap17        VDD    VSS  sky130_fd_pr__res_high_po w=0.35 l=16

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------

* three 30 x 30 um units a tap, 5.4 pF
XCM1  vcm          VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM2  vcm          VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM3  vcm          VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC31  vcm3         VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC32  vcm3         VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC33  vcm3         VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC91  vcm9         VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC92  vcm9         VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC93  vcm9         VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCQ1  vqt          VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCQ2  vqt          VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCQ3  vqt          VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

* wire load (estimate)
CWN   ngate        VSS    20f
CWP   pgate        VSS    10f
CWS   start        VSS    2f

.ends bias
