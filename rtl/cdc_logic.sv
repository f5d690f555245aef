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
    output logic lclk,
    output logic rst,
    output logic xa,
    output logic xb,
    output logic e1u_n,
    output logic e1d,
    output logic e2u_n,
    output logic e2d,
    output logic tca,
    output logic ta0,
    output logic ta1,
    output logic ta2,
    output logic ta3,
    output logic ta4,
    output logic tha,
    output logic tcb,
    output logic tb0,
    output logic tb1,
    output logic tb2,
    output logic tb3,
    output logic tb4,
    output logic thb,
    output logic fa,
    output logic fb,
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

  // clkdlybuf4s50_1 cells between a top-plate phase and its delayed copy,
  // about 0.25 ns each at ff and 0.6 ns at ss_cold. dlygate4sd3_1 would be
  // slower but must not be used, because ngspice rejects the model of its
  // 0.42/0.5 um pMOS at ss and -40 C.
  localparam int LAG         = 8;

  localparam int PERIOD_LEN  = 50;   // samples per chopper period
  localparam int PERIODS     = 20;   // chopper periods per conversion
  localparam int CHOP_TOGGLE = 24;   // position before each chopper change
  localparam int WARMUP      = 16;   // samples between reset release and the first conversion
  localparam int TRIM_RESET  = 16;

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
    else      tick <= {tick[0], ~tick[1]};

  wire decision_tick = (tick == 2'b01);
  wire last_tick     = (tick == 2'b10);

  assign lclk = tick[0] | tick[1];

  // --------------------------------------------------------------------------
  // Sample counters and chopper
  // --------------------------------------------------------------------------

  // The sample index is period * 50 + position. The chopper toggles as
  // position 24 ends, so a conversion has blocks of 25, 19 x 50 and 25 samples.
  logic [5:0] position;
  logic [4:0] period;
  logic       chop;
  logic       chop_late;

  // After reset the counters start WARMUP samples before the end of a
  // conversion. The phases then run, and the integrators are reset in every
  // phase 1, while both common-mode feedback loops settle. Until then nothing
  // holds the integrator outputs, so the reset switches do not fight them.
  localparam int START        = PERIOD_LEN * PERIODS - WARMUP;
  localparam int START_PERIOD = START / PERIOD_LEN;
  localparam int START_POS    = START % PERIOD_LEN;

  logic warm;

  wire wrap = (position == PERIOD_LEN - 1) && (period == PERIODS - 1);

  always_ff @(posedge clk or negedge run_late)
    if (!run_late) begin
      position <= 6'(START_POS);
      period   <= 5'(START_PERIOD);
      chop     <= 1'b0;
      warm     <= 1'b1;
    end else if (last_tick) begin
      if (position == PERIOD_LEN - 1) begin
        position <= '0;
        period   <= (period == PERIODS - 1) ? '0 : period + 1'b1;
      end else begin
        position <= position + 1'b1;
      end
      if (position == CHOP_TOGGLE) chop <= ~chop;
      if (wrap) warm <= 1'b0;
    end

  always_ff @(negedge clk or negedge run)
    if (!run) chop_late <= 1'b0;
    else      chop_late <= chop;

  wire first_sample = (position == '0) && (period == '0);

  // --------------------------------------------------------------------------
  // Non-overlapping phases
  // --------------------------------------------------------------------------

  // r1 is high in ticks 0 and 1, half is its copy half a tick later. Phase 1
  // runs from tick 0.5 to tick 2 and phase 2 from tick 2.5 to tick 4, so the
  // phases never overlap and the gaps are 125 ns at every corner. Each
  // delayed phase follows its top-plate phase by LAG cells, for bottom-plate
  // switching, which needs only an ordered edge.
  logic r1;
  logic half_late;
  logic [LAG:0] r1_chain;
  logic [LAG:0] half_chain;

  assign r1 = ~tick[1];

  always_ff @(negedge clk or negedge run)
    if (!run) half_late <= 1'b1;
    else      half_late <= r1;

  assign r1_chain[0]   = r1;
  assign half_chain[0] = half_late;

  for (genvar i = 0; i < LAG; i++) begin : delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 r1_stage   (.A(r1_chain[i]),   .X(r1_chain[i+1]));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 half_stage (.A(half_chain[i]), .X(half_chain[i+1]));
  end

  (* keep *) sky130_fd_sc_hd__and2_2 ph1_gate  (.A(r1),            .B(half_late),       .X(ph1));
  (* keep *) sky130_fd_sc_hd__nor2_2 ph2_gate  (.A(r1),            .B(half_late),       .Y(ph2));
  (* keep *) sky130_fd_sc_hd__and2_2 ph1d_gate (.A(r1_chain[LAG]), .B(half_chain[LAG]), .X(ph1d));
  (* keep *) sky130_fd_sc_hd__nor2_2 ph2d_gate (.A(r1_chain[LAG]), .B(half_chain[LAG]), .Y(ph2d));

  // --------------------------------------------------------------------------
  // Integrator reset and capacitor exchange
  // --------------------------------------------------------------------------

  assign rst = run_late & ph1 & (first_sample | warm);

  // chop_late follows chop half a tick later, so the old pair opens 125 ns
  // before the new pair closes
  assign xa = ~chop & ~chop_late;
  assign xb =  chop &  chop_late;

  // --------------------------------------------------------------------------
  // Electrode excitation
  // --------------------------------------------------------------------------

  assign e1u_n = ~(ph1d & ~chop);
  assign e1d   =   ph1d &  chop;
  assign e2u_n = ~(ph1d &  chop);
  assign e2d   =   ph1d & ~chop;

  // --------------------------------------------------------------------------
  // DAC bottom plates
  // --------------------------------------------------------------------------

  // The plates take their phase-2 level as ph1d falls and return to their
  // phase-1 level as ph1d rises. In between, the front end first joins each
  // electrode to its DAC top plates, so that their large opposite charges
  // cancel before ph2 puts the pair on the summing node, and ph1 has put the
  // top plates back on vcm before the plates move again. In phase 2 the mux
  // takes chop_plate, which still holds the finishing sample's state after
  // chop has moved at the tick-0 edge.
  logic plate_a;
  logic plate_b;
  logic chop_plate;

  always_ff @(posedge clk or negedge run_late)
    if (!run_late)          chop_plate <= 1'b0;
    else if (tick == 2'b00) chop_plate <= chop;

  (* keep *) sky130_fd_sc_hd__mux2_1 plate_mux (.A0(chop_plate), .A1(~chop), .S(ph1d), .X(plate_a));

  assign plate_b = ~plate_a;

  // --------------------------------------------------------------------------
  // Trim code
  // --------------------------------------------------------------------------

  // cal is kept for the trim search, which is not built yet, so it is unused
  // here and half stays set.
  logic [4:0] code;
  logic       half;

  // A new code reaches the plates at the start of tick 1, while the top
  // plates sit on vcm. Before the first sample tick stays at 0, so a code
  // presented with TRIM_LD while RST_N is released is in use from sample 0.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                             code <= 5'(TRIM_RESET);
    else if (trim_ld && tick == 2'b00)      code <= {trim_in4, trim_in3, trim_in2, trim_in1, trim_in0};

  assign half  = 1'b1;
  assign ready = run_late;

  assign {trim4, trim3, trim2, trim1, trim0} = code;

  assign tca = plate_a;
  assign tcb = plate_b;
  assign tha = half & plate_a;
  assign thb = half & plate_b;
  assign {ta4, ta3, ta2, ta1, ta0} = code & {5{plate_a}};
  assign {tb4, tb3, tb2, tb1, tb0} = code & {5{plate_b}};

  // --------------------------------------------------------------------------
  // Feedback DAC
  // --------------------------------------------------------------------------

  assign fa = ~(b ^ plate_a);
  assign fb =   b ^ plate_a;

  // --------------------------------------------------------------------------
  // Bitstream output
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge run_late)
    if (!run_late) begin
      bs    <= 1'b0;
      frame <= 1'b0;
    end else if (decision_tick) begin
      bs    <= b;
      frame <= first_sample;
    end

endmodule
