* ============================================================================
* int1_loads.sp  summing-node island and output loads of int1
* ============================================================================

* ----------------------------------------------------------------------------
* Island
* ----------------------------------------------------------------------------
* Each side's electrodes and DAC top plates form one island of about 30 pF,
* the heaviest summing-node load, on the tap in phase 1 and on the summing
* node in phase 2. It is MIM, so its charge follows the capacitance corner
* as Cint does.

.subckt island VSS sum plate vr3 ph1 ph2
XCI   top   plate sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5
XS1   top   ph1   vr3   VSS  sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XS2   top   ph2   sum   VSS  sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends island

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* int2 samples each output on 0.6 pF in phase 1 and returns the plate to
* vcm3 in phase 2; the quantizer's a1 plates take 0.3 pF in phase 1.

.subckt loads VSS y ph1 ph2 ph1d ph2d vcm3 vcm9
XS1   y     ph1d  p2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2   p2    ph2d  vcm3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2   p2    vcm9  sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XS3   y     ph1   pq    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4   pq    ph2   vcm3  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCq   pq    vcm3  sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
.ends loads
