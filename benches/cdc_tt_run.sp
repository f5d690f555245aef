cdc_tt run: whole converter at the typical corner with 16 pF electrodes
* ============================================================================
* cdc_tt_run.sp  the cdc_tt run, filled in by cdc_tt.py
* ============================================================================
* The leaf blocks come from the sign-off netlist and core.spice is
* cdc_core.spice without its .include lines. The logic is the mixed view,
* RTL in Icarus behind kit-cell drivers. With its XSPICE devices ngspice
* would cut trtol to 1, and xtrtol keeps 7.

.include "@HEADER@"
.include "@NETLIST@"
.include "@CORE@"
.include "@LOGIC@"
.include "@SENSOR@"

.param cs=16p cp=@PAD@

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
* Converter with the interferer on
* ----------------------------------------------------------------------------

XDUT   vdd 0 clk rst_n 0 hi @CODE@ e1 e2 bs frame trim0 trim1 trim2 trim3 trim4 ready cdc_core
XSEN   e1 e2 vi sensor cs={cs} cp={cp}
Vint   vi_src 0 sin(0 1 1.5k)
Rint   vi_src vi 50

* pads of the tester, 5 pF each
Cbs    bs    0 5p
Cframe frame 0 5p

.options klu xtrtol=7
.tran 2n 321u 0 20n

.control
set num_threads=1
save v(clk) v(frame) v(bs) i(vsup)
run
wrdata record.txt v(clk) v(frame) v(bs) i(vsup)
quit
.endc
.end
