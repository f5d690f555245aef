// ============================================================================
// cdc_logic.sv  phase generator and conversion sequencer
// ============================================================================

module cdc_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic cal,
    input  logic trim_ld,
    input  logic trim_in0,
    input  logic trim_in1,
    input  logic trim_in2,
    input  logic trim_in3,
    input  logic trim_in4,
    input  logic b,
    output logic ph1,
    output logic ph2,
    output logic ph1d,
    output logic ph2d,
    output logic isl,
    output logic lclk,
    output logic rst,
    output logic xa,
    output logic xb,
    output logic e1u_n,
    output logic e1d,
    output logic e2u_n,
    output logic e2d,
    output logic pa,
    output logic pb,
    output logic fa,
    output logic fb,
    output logic th,
    output logic bs,
    output logic frame,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic trim4,
    output logic ready
);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  // clkdlybuf4s50_1 cells in one step of the gap sequence, about 0.25 ns
  // each at ff and 0.6 ns at ss_cold. dlygate4sd3_1 would be slower but must
  // not be used, because ngspice rejects the model of its 0.42/0.5 um pMOS
  // at ss and -40 C.
  localparam int LAG = 10;

  localparam int PERIOD_LEN    = 50;   // samples per chopper period
  localparam int PERIODS       = 20;   // chopper periods per conversion
  localparam int CHOP_POSITION = 25;   // first sample of each chopper half period
  localparam int WARMUP        = 16;   // samples between reset release and the first conversion
  localparam int TRIM_RESET    = 16;

  // decision used in sample 0, whose latch fires on the reset state
  localparam logic FIRST_BIT = 1'b0;

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------

  // run releases the falling-edge flops and run_late, half a tick later, the
  // rising-edge flops. Each reset then lifts 125 ns away from the edges of
  // the flops it holds, so no removal time is at stake and every corner
  // starts on the same sample.
  logic reset_meta;
  logic run;
  logic run_late;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {run, reset_meta} <= 2'b00;
    else        {run, reset_meta} <= {reset_meta, 1'b1};

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) run_late <= 1'b0;
    else        run_late <= run;

  // --------------------------------------------------------------------------
  // Tick counter
  // --------------------------------------------------------------------------

  // Johnson sequence 00, 01, 11, 10 for ticks 0 to 3. Only one bit moves per
  // edge, so lclk decodes from the flops without a glitch.
  logic [1:0] tick;

  always_ff @(posedge clk or negedge run_late)
    if (!run_late) tick <= 2'b00;
    else           tick <= {tick[0], ~tick[1]};

  wire decision_tick = (tick == 2'b01);
  wire last_tick     = (tick == 2'b10);

  assign lclk = tick[0] | tick[1];

  // --------------------------------------------------------------------------
  // Sample counters
  // --------------------------------------------------------------------------

  // The sample index is period * 50 + position. After reset the counters
  // start WARMUP samples before the end of a conversion. The phases then
  // run, and the integrators are reset in every phase 1, while both
  // common-mode feedback loops settle. Until then nothing holds the
  // integrator outputs, so the reset switches do not fight them.
  localparam int START        = PERIOD_LEN * PERIODS - WARMUP;
  localparam int START_PERIOD = START / PERIOD_LEN;
  localparam int START_POS    = START % PERIOD_LEN;

  logic [5:0] position;
  logic [4:0] period;
  logic       warm;

  wire wrap = (position == PERIOD_LEN - 1) && (period == PERIODS - 1);

  always_ff @(posedge clk or negedge run_late)
    if (!run_late) begin
      position <= 6'(START_POS);
      period   <= 5'(START_PERIOD);
      warm     <= 1'b1;
    end else if (last_tick) begin
      if (position == PERIOD_LEN - 1) begin
        position <= '0;
        period   <= (period == PERIODS - 1) ? '0 : period + 1'b1;
      end else begin
        position <= position + 1'b1;
      end
      if (wrap) warm <= 1'b0;
    end

  wire first_sample = (position == '0) && (period == '0);

  // --------------------------------------------------------------------------
  // Non-overlapping phases
  // --------------------------------------------------------------------------

  // r1 is high in ticks 0 and 1, half_late is its copy half a tick later.
  // Phase 1 runs from tick 0.5 to tick 2 and phase 2 from tick 2.5 to tick 4,
  // so the gaps are 125 ns at every corner. ph1 also waits for run_late, so
  // an asynchronous reset drops both phases at once and the delayed copies
  // follow in order, and the first phase 1 after release starts at tick 0.5.
  logic r1;
  logic half_late;

  assign r1 = ~tick[1];

  always_ff @(negedge clk or negedge run)
    if (!run) half_late <= 1'b1;
    else      half_late <= r1;

  (* keep *) sky130_fd_sc_hd__and3_2 ph1_gate (.A(r1), .B(half_late), .C(run_late), .X(ph1));
  (* keep *) sky130_fd_sc_hd__nor2_2 ph2_gate (.A(r1), .B(half_late), .Y(ph2));

  // --------------------------------------------------------------------------
  // Gap sequence
  // --------------------------------------------------------------------------

  // Each step follows the one before by LAG cells: ph1 opens the DAC top
  // plates, ph1d the excitation, isl joins each electrode to its DAC top
  // plates, pl moves the plates, and ph2 at tick 2.5 joins the island to the
  // summing node. The island opens LAG cells after ph2d has fallen, and the
  // plates return LAG cells after ph1d has risen, once the top plates are
  // back on the tap.
  logic [3*LAG:0] ph1_chain;
  logic [LAG:0]   ph2_chain;
  logic [2*LAG:0] island_chain;
  logic           pl;

  assign ph1_chain[0]    = ph1;
  assign ph2_chain[0]    = ph2;
  assign island_chain[0] = tick[1];

  for (genvar i = 0; i < 3 * LAG; i++) begin : ph1_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 stage (.A(ph1_chain[i]), .X(ph1_chain[i+1]));
  end

  for (genvar i = 0; i < LAG; i++) begin : ph2_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 stage (.A(ph2_chain[i]), .X(ph2_chain[i+1]));
  end

  for (genvar i = 0; i < 2 * LAG; i++) begin : island_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 stage (.A(island_chain[i]), .X(island_chain[i+1]));
  end

  assign ph1d = ph1_chain[LAG];
  assign ph2d = ph2_chain[LAG];
  assign isl  = island_chain[2*LAG];
  assign pl   = ~ph1_chain[3*LAG];

  // --------------------------------------------------------------------------
  // Chopper and capacitor exchange
  // --------------------------------------------------------------------------

  // The chopper moves at tick 0.5 of samples 25, 75 ... 975, as phase 1
  // starts and after ph2d has fallen, so a conversion has blocks of 25,
  // 19 x 50 and 25 samples. The exchange follows LAG cells into phase 1,
  // and its pairs break before they make by LAG cells more.
  logic           chop;
  logic [2*LAG:0] chop_chain;

  always_ff @(negedge clk or negedge run_late)
    if (!run_late)                                       chop <= 1'b0;
    else if (tick == 2'b00 && position == CHOP_POSITION) chop <= ~chop;

  assign chop_chain[0] = chop;

  for (genvar i = 0; i < 2 * LAG; i++) begin : chop_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 stage (.A(chop_chain[i]), .X(chop_chain[i+1]));
  end

  (* keep *) sky130_fd_sc_hd__nor2_2 xa_gate (.A(chop_chain[LAG]), .B(chop_chain[2*LAG]), .Y(xa));
  (* keep *) sky130_fd_sc_hd__and2_2 xb_gate (.A(chop_chain[LAG]), .B(chop_chain[2*LAG]), .X(xb));

  // --------------------------------------------------------------------------
  // Integrator reset
  // --------------------------------------------------------------------------

  assign rst = run_late & ph1 & (first_sample | warm);

  // --------------------------------------------------------------------------
  // Electrode excitation
  // --------------------------------------------------------------------------

  assign e1u_n = ~(ph1d & ~chop);
  assign e1d   =   ph1d &  chop;
  assign e2u_n = ~(ph1d &  chop);
  assign e2d   =   ph1d & ~chop;

  // --------------------------------------------------------------------------
  // Decision
  // --------------------------------------------------------------------------

  // The decision is registered with FRAME at the start of tick 2, long after
  // the latch has fired, and holds until the next one, so the feedback plate
  // sees one value for its whole move and BS reports exactly the bit that
  // was fed back. Sample 0 and the warm-up samples are decided on a reset
  // state, so they take FIRST_BIT instead.
  always_ff @(posedge clk or negedge run_late)
    if (!run_late) begin
      bs    <= FIRST_BIT;
      frame <= 1'b0;
    end else if (decision_tick) begin
      bs    <= (first_sample | warm) ? FIRST_BIT : b;
      frame <= first_sample;
    end

  // --------------------------------------------------------------------------
  // DAC bottom plates
  // --------------------------------------------------------------------------

  // In phase 1 the A-side plates sit at ~chop, in step 4 they move to
  // chop_plate, a copy of chop taken at tick 1, which holds until pl falls
  // in the next sample although chop moves at its tick 0.5. The feedback
  // plates follow only when the decision (bs) asks for it.
  logic chop_plate;

  always_ff @(posedge clk or negedge run_late)
    if (!run_late)          chop_plate <= 1'b0;
    else if (tick == 2'b00) chop_plate <= chop;

  // While pl is high both mux inputs A1 hold still, and chop, which moves
  // at tick 0.5 inside that window, reaches the plates only through A0.
  wire feedback_late = ~(chop_plate ^ bs);

  (* keep *) sky130_fd_sc_hd__mux2_1 plate_mux    (.A0(~chop), .A1(chop_plate),    .S(pl), .X(pa));
  (* keep *) sky130_fd_sc_hd__mux2_1 feedback_mux (.A0(~chop), .A1(feedback_late), .S(pl), .X(fa));

  assign pb = ~pa;
  assign fb = ~fa;

  // --------------------------------------------------------------------------
  // Trim code
  // --------------------------------------------------------------------------

  // cal is kept for the trim search, which is not built yet, so it is unused
  // here and the Cu/2 cell stays in. The front end gates each static trim
  // bit with pa and pb in its drivers. A new code is taken in tick 0, while
  // the top plates sit on the tap.
  logic [4:0] code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                        code <= 5'(TRIM_RESET);
    else if (trim_ld && tick == 2'b00) code <= {trim_in4, trim_in3, trim_in2, trim_in1, trim_in0};

  assign th    = 1'b1;
  assign ready = run_late;

  assign {trim4, trim3, trim2, trim1, trim0} = code;

endmodule
