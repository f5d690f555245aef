// ============================================================================
// cdc_logic_pins.svh  cdc_logic instance and pin nets for testbenches
// ============================================================================

// The testbench that includes this file declares b, the decision input,
// before the include.

logic       clk     = 1'b0;
logic       rst_n   = 1'b0;
logic       cal     = 1'b0;
logic       trim_ld = 1'b0;
logic [4:0] trim_in = 5'd0;

wire ph1, ph2, ph1d, ph2d, isl, lclk, rst, xa, xb;
wire e1u_n, e1d, e2u_n, e2d;
wire pa, pb, fa, fb, th;
wire bs, frame, trim0, trim1, trim2, trim3, trim4, ready;

cdc_logic logic_block (
    .clk(clk), .rst_n(rst_n), .cal(cal), .trim_ld(trim_ld),
    .trim_in0(trim_in[0]), .trim_in1(trim_in[1]), .trim_in2(trim_in[2]),
    .trim_in3(trim_in[3]), .trim_in4(trim_in[4]), .b(b),
    .ph1(ph1), .ph2(ph2), .ph1d(ph1d), .ph2d(ph2d), .isl(isl), .lclk(lclk), .rst(rst),
    .xa(xa), .xb(xb), .e1u_n(e1u_n), .e1d(e1d), .e2u_n(e2u_n), .e2d(e2d),
    .pa(pa), .pb(pb), .fa(fa), .fb(fb), .th(th), .bs(bs), .frame(frame),
    .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .trim4(trim4),
    .ready(ready));

wire [4:0] trim = {trim4, trim3, trim2, trim1, trim0};
