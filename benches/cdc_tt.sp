cdc_tt: whole converter at the typical corner with 16 pF electrodes
* ============================================================================
* cdc_tt.sp  whole converter, 300 samples, trim, interferer on
* ============================================================================
* 16 pF electrodes with 1 % mismatch and 1 pF pads give Cx' = 8.54 pF, and
* trim code 26 leaves Cr near +0.08 pF. The ideal mean takes the unit MIM
* capacitors measured in this run, so it follows the corner. cdc_tt_post.py
* reads BS as a tester does and computes power and mean_error.
* The logic is the mixed view, RTL in Icarus behind kit-cell drivers. With
* its XSPICE devices ngspice would cut trtol to 1, and xtrtol keeps 7.

.include ../circuits/cdc_core.spice
.include ../build/logic/cdc_logic_mixed.spice
.include sensor.sp

.param vdd=1.8
.param cs=16p cp=1p ncode=26
.param cxp={cs*1.01*cs/(2.01*cs) + cp/2}

* ----------------------------------------------------------------------------
* Supply, clock and control
* ----------------------------------------------------------------------------

Vsup   supply 0 pwl(0 0 1u {vdd})
Rsup   supply vdd 1
Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rclk   clk_src clk 50
Vrst   rst_src 0 pwl(0 0 3.05u 0 3.051u {vdd})
Rrst   rst_src rst_n 50
Vhi    hi_src 0 pwl(0 0 1u {vdd})
Rhi    hi_src hi 50

* ----------------------------------------------------------------------------
* Converter, code 26 = 11010
* ----------------------------------------------------------------------------

XDUT   vdd 0 clk rst_n 0 hi 0 hi 0 hi hi e1 e2 bs frame trim0 trim1 trim2 trim3 trim4 ready cdc_core
XSEN   e1 e2 vi sensor cs={cs} cp={cp}
Vint   vi_src 0 sin(0 1 1.5k)
Rint   vi_src vi 50

* pads of the tester, 5 pF each
Cbs    bs    0 5p
Cframe frame 0 5p

* ----------------------------------------------------------------------------
* Unit capacitors at this corner
* ----------------------------------------------------------------------------

Vcu    ru 0 pwl(0 0 1u 1)
XCU    ru 0 sky130_fd_pr__cap_mim_m3_1 w=10.69 l=10.69
Vch    rh 0 pwl(0 0 1u 1)
XCH    rh 0 sky130_fd_pr__cap_mim_m3_1 w=10.69 l=5.27

.options klu xtrtol=7
.tran 2n 321u 0 20n

.meas tran icu avg i(vcu) from=0.1u to=0.9u
.meas tran ich avg i(vch) from=0.1u to=0.9u
.meas tran cu_ff param='-icu*1e9'
.meas tran ch_ff param='-ich*1e9'
.meas tran ideal_mean param='0.5 + (cxp*1e15 - (9+ncode)*cu_ff - 2*ch_ff)/(2*(8*cu_ff + ch_ff))'

.control
set num_threads=1
save v(clk) v(frame) v(bs) i(vsup) i(vcu) i(vch)
run
wrdata cdc_tt.txt v(clk) v(frame) v(bs) i(vsup)
quit
.endc
.end
