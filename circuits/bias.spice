* ============================================================================
* bias.spice  beta-multiplier bias, reference ladder and VDD/3 buffer
* ============================================================================

* ----------------------------------------------------------------------------
* VDD/3 buffer
* ----------------------------------------------------------------------------
* vr3 takes the common-mode charge of the DAC top plates in every phase 1
* (1.23 pC a sample at ff_hot in fe_charge) with about 27 pF of top plates on
* it, and must be back within 5 mV before the phase ends. An nMOS pair has no
* headroom at VDD/3 at ss_cold, so the pair compares the ladder's VDD/2 tap
* with vr3 lifted by a 1:3 divider to VDD, which sets vr3 to VDD/3 by
* resistor ratio.
*
* Fixed pMOS sources carry about 0.85 of each side's current, so the load
* diodes carry little and the x12 output mirrors give 0.30 to 0.46 mS
* (ss_cold to ff_hot) from 2 to 7 uA of output current. A diode's current can
* rise to about eight times its quiescent value but only fall to zero, so the
* output pulls hard against large errors only.
.subckt bias_tap VDD VSS ref vr3 ngate pgate

* divider: 3 and 9 equal units, 0.63 uA at tt; the 3:1 MIM pair keeps
* its ratio flat in frequency
XR1   vr3   d1    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR2   d1    d2    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR3   d2    sense VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR4   sense u1    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR5   u1    u2    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR6   u2    u3    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR7   u3    u4    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR8   u4    u5    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR9   u5    u6    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR10  u6    u7    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR11  u7    u8    VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XR12  u8    VDD   VSS  sky130_fd_pr__res_high_po w=0.35 l=160
XCS1  vr3   sense sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCS2  sense VSS   sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7

* pair: weak inversion at 8/1; the tail node sits at 0.14 V at ss_cold
XM1   n1    sense tail  VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2   n2    ref   tail  VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail: two core units, 3.9 uA at tt
XMT1  tail  ngate VSS   VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2  tail  ngate VSS   VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed sources: 0.8 of a core pMOS each, at the core's length to track it
XPB1  n1    pgate VDD   VDD  sky130_fd_pr__pfet_01v8 w=12.8 l=4 ad=3.71 as=3.71 pd=26.18 ps=26.18
XPB2  n2    pgate VDD   VDD  sky130_fd_pr__pfet_01v8 w=12.8 l=4 ad=3.71 as=3.71 pd=26.18 ps=26.18

* load diodes and the sink path: 1 um fingers, as in the output mirrors
XPD1  n1    n1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2  n2    n2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPM   m1    n1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM   m1    m1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs: 12 fingers of the diodes' 1 um. At l = 0.15 the mirror ratios
* came out 28 to 81, and at l = 0.5 a 50 fC step overshot by 17 % at ss_cold.
XNO   vr3   m1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=12 ad=1.9 as=1.9 pd=15.2 ps=15.2
XPO   vr3   n2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=12 ad=1.9 as=1.9 pd=15.2 ps=15.2

* decoupling: the three 30 x 30 um units of the VDD/2 tap, 5.4 pF, which
* hold the phase margin with the top plates off
XCD1  vr3   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2  vr3   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3  vr3   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load (estimate)
CWN1  n1    VSS   5f
* wire load (estimate)
CWN2  n2    VSS   5f
* wire load (estimate)
CWS   sense VSS   10f
* wire load (estimate)
CWR   vr3   VSS   50f
.ends bias_tap

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
.subckt bias VDD VSS ib1 ib2 ib3 vr3 vcm3 vcm9 vqt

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
* half a unit, so int1 runs near 245 uA at tt and slews 35 uA a side at ss_cold
XO15  ib1          ngate  VSS          VSS  sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XL9   tap8         half   VSS  sky130_fd_pr__res_high_po w=0.35 l=16
XL10  half         tap10  VSS  sky130_fd_pr__res_high_po w=0.35 l=16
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

* three 30 x 30 um units a tap, 5.4 pF, and one on the buffer's reference
XCH1  half         VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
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
* VDD/3 buffer
* ----------------------------------------------------------------------------

XTAP  VDD VSS half vr3 ngate pgate bias_tap

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

* wire load (estimate)
CWN   ngate        VSS    20f
CWP   pgate        VSS    10f
CWS   start        VSS    2f

.ends bias
