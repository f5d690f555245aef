* ============================================================================
* quantizer.spice  feedforward sum, preamplifiers and latched comparator
* ============================================================================

.subckt quantizer VDD VSS y1a y1b y2a y2b ph1 ph2 lclk b ib vcm3 vqt

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XBD1  ib         ib         VDD        VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBD2  ib         ib         VDD        VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBM   nbias      ib         VDD        VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN   nbias      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Phase inverter
* ----------------------------------------------------------------------------

XIP   ph2_n      ph2        VDD        VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN   ph2_n      ph2        VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Feedforward sum, side a
* ----------------------------------------------------------------------------

* input plates
XS1A  plate1a    ph1        y1a        VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1A  plate1a    ph2        vcm3       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2A  plate2a    ph1        y2a        VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2A  plate2a    ph2        vcm3       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a1 = 3 units, a2 = 5 units
XC1A1 suma       plate1a    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC1A2 suma       plate1a    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC1A3 suma       plate1a    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2A1 suma       plate2a    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2A2 suma       plate2a    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2A3 suma       plate2a    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2A4 suma       plate2a    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2A5 suma       plate2a    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* sum reset
* The pMOS well is tied to vqt, not VDD. With its body at VDD the switch
* does not conduct at vqt = 1.08 V and -40 C (ss), and the sum swings less
* than 0.25 V about vqt, so the junction stays far from conduction.
XTNA  suma       ph2        vqt        VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPA  suma       ph2_n      vqt        vqt  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Feedforward sum, side b
* ----------------------------------------------------------------------------

* input plates
XS1B  plate1b    ph1        y1b        VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1B  plate1b    ph2        vcm3       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2B  plate2b    ph1        y2b        VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2B  plate2b    ph2        vcm3       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a1 = 3 units, a2 = 5 units
XC1B1 sumb       plate1b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC1B2 sumb       plate1b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC1B3 sumb       plate1b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2B1 sumb       plate2b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2B2 sumb       plate2b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2B3 sumb       plate2b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2B4 sumb       plate2b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2B5 sumb       plate2b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* sum reset
XTNB  sumb       ph2        vqt        VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPB  sumb       ph2_n      vqt        vqt  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Preamplifier 1
* ----------------------------------------------------------------------------

XL1A  VDD        pre1a      VSS  sky130_fd_pr__res_high_po w=0.35 l=250
XL1B  VDD        pre1b      VSS  sky130_fd_pr__res_high_po w=0.35 l=250
XP1A  pre1a      suma       tail1      VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1B  pre1b      sumb       tail1      VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A  tail1      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1B  tail1      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Preamplifier 2
* ----------------------------------------------------------------------------

XL2A  VDD        pre2a      VSS  sky130_fd_pr__res_high_po w=0.35 l=250
XL2B  VDD        pre2b      VSS  sky130_fd_pr__res_high_po w=0.35 l=250
XP2A  pre2a      pre1a      tail2      VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B  pre2b      pre1b      tail2      VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2A  tail2      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2B  tail2      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Latch clocks
* ----------------------------------------------------------------------------

* The tail clock rises after and falls before the reset clock, so the latch
* is never reset and evaluating at once. An overlap on the falling edge of
* lclk can flip the held decision and set the SR latch wrongly.
XD1P  lclk_n     lclk       VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N  lclk_n     lclk       VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P  lclk_d     lclk_n     VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N  lclk_d     lclk_n     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail = lclk and lclk_d
XANP1 tail_n     lclk       VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XANP2 tail_n     lclk_d     VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XANN1 tail_n     lclk       and_mid    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XANN2 and_mid    lclk_d     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XATP  tail_clk   tail_n     VDD        VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XATN  tail_clk   tail_n     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge = lclk or lclk_d
XORP1 or_mid     lclk       VDD        VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XORP2 pre_n      lclk_d     or_mid     VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XORN1 pre_n      lclk       VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XORN2 pre_n      lclk_d     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOTP  pre_clk    pre_n      VDD        VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XOTN  pre_clk    pre_n      VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

XKT   latch_tail tail_clk   VSS        VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA   drain_a    pre2a      latch_tail VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB   drain_b    pre2b      latch_tail VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA   outa       outb       drain_a    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB   outb       outa       drain_b    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA   outa       outb       VDD        VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB   outb       outa       VDD        VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
XQA   outa       pre_clk    VDD        VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQB   outb       pre_clk    VDD        VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQC   drain_a    pre_clk    VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQD   drain_b    pre_clk    VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------

XVAP  reset      outa       VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVAN  reset      outa       VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVBP  set        outb       VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVBN  set        outb       VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* q = nor(reset, qn), qn = nor(set, q)
XRP1  reset_mid  reset      VDD        VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRP2  q          qn         reset_mid  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRN1  q          reset      VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2  q          qn         VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1  set_mid    set        VDD        VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSP2  qn         q          set_mid    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN1  qn         set        VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2  qn         q          VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XOP   b          qn         VDD        VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XON   b          qn         VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

* wire load (estimate)
CWSA  suma       VSS        5f
CWSB  sumb       VSS        5f
CW1A  pre1a      VSS        5f
CW1B  pre1b      VSS        5f
CW2A  pre2a      VSS        5f
CW2B  pre2b      VSS        5f
CWOA  outa       VSS        3f
CWOB  outb       VSS        3f
CWB   b          VSS        10f

.ends quantizer
