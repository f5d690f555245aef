* ============================================================================
* cdc_core.spice  converter top level, wiring only
* ============================================================================

.include bias.spice
.include frontend.spice
.include int1.spice
.include int2.spice
.include quantizer.spice

* The deck includes a view of cdc_logic: build/logic/cdc_logic.spice in kit
* cells, or build/logic/cdc_logic_mixed.spice for long runs.

.subckt cdc_core VDD VSS CLK RST_N CAL TRIM_LD TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4
+ E1 E2 BS FRAME TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 READY

* ----------------------------------------------------------------------------
* Bias and references
* ----------------------------------------------------------------------------
XBIAS  VDD VSS ib1 ib2 ib3 vr3 vcm3 vcm9 vqt bias

* ----------------------------------------------------------------------------
* Phase generator and sequencer
* ----------------------------------------------------------------------------
XLOGIC VDD VSS CLK RST_N CAL TRIM_LD TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 b
+      ph1 ph2 ph1d ph2d isl lclk rst xa xb e1u_n e1d e2u_n e2d
+      pa pb fa fb th BS FRAME TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 READY cdc_logic

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
XFE    VDD VSS E1 E2 sa sb vr3 ph1 ph2 isl e1u_n e1d e2u_n e2d
+      pa pb fa fb TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 th frontend
XINT1  VDD VSS sa sb y1a y1b ph1 ph2 rst xa xb ib1 vr3 vcm3 vcm9 int1
XINT2  VDD VSS y1a y1b y2a y2b ph1 ph2 ph1d ph2d rst ib2 vcm3 vcm9 int2
XQ     VDD VSS y1a y1b y2a y2b ph1 ph2 lclk b ib3 vcm3 vqt quantizer

* ----------------------------------------------------------------------------
* Wire loads between blocks (estimate)
* ----------------------------------------------------------------------------
* wire load (estimate)
CWph1  ph1   VSS   0.1p
* wire load (estimate)
CWph2  ph2   VSS   0.1p
* wire load (estimate)
CWph2d ph2d  VSS   0.1p
* wire load (estimate)
CWb    b     VSS   30f
* wire load (estimate)
CWy2a  y2a   VSS   0.1p
* wire load (estimate)
CWy2b  y2b   VSS   0.1p

.ends cdc_core
