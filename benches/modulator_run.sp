modulator run: whole converter, one DC input, 200 samples
* ============================================================================
* modulator_run.sp  one run of the modulator bench, filled in by modulator.py
* ============================================================================
* The leaf blocks come from the sign-off netlist and core.spice is
* cdc_core.spice without its .include lines. The electrode and the trim code
* are set per run.

.include "@HEADER@"
.include "@NETLIST@"
.include "@CORE@"
.include "@LOGIC@"
.include "@SENSOR@"

.param cs=@CS@ cp=@PAD@

Vsup   supply 0 pwl(0 0 1u {vdd})
Rsup   supply vdd 1
Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rclk   clk_src clk 50
Vrst   rst_src 0 pwl(0 0 3.05u 0 3.051u {vdd})
Rrst   rst_src rst_n 50
Vhi    hi_src 0 pwl(0 0 1u {vdd})
Rhi    hi_src hi 50

XDUT   vdd 0 clk rst_n 0 hi @CODE@ e1 e2 bs frame trim0 trim1 trim2 trim3 trim4 ready cdc_core
XSEN   e1 e2 vi sensor cs={cs} cp={cp}
Vint   vi 0 0
Cbs    bs    0 5p
Cframe frame 0 5p

.options @OPTIONS@
.tran 2n 221u 0 @MAXSTEP@

.control
set num_threads=1
save v(clk) v(frame) v(bs)
run
wrdata record.txt v(clk) v(frame) v(bs)
quit
.endc
.end
