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

  localparam int SEARCH_SAMPLES = 64;  // samples per trim bit
  localparam int MID_SCALE      = 32;  // a bit is kept above this count of ones
  localparam int SEARCH_CHOP    = 16;  // chopper toggles at this sample and 64 - 16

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

  logic searching;
  logic search_start;

  always_ff @(posedge clk or negedge run_late)
    if (!run_late) begin
      position <= 6'(START_POS);
      period   <= 5'(START_PERIOD);
      warm     <= 1'b1;
    end else if (last_tick && (search_start || searching)) begin
      position <= '0;
      period   <= '0;
      warm     <= 1'b0;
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
  // Trim search
  // --------------------------------------------------------------------------

  // A rising edge of CAL asks for a search, which starts at the next sample
  // boundary once the warm-up is over. CAL passes two flops because a tester
  // may drive it from its own time base. They reset high, so a CAL held high
  // through reset starts nothing until it has been low.
  logic       cal_meta;
  logic       cal_sync;
  logic       cal_last;
  logic       search_request;
  logic [5:0] trial_sample;
  logic [4:0] trial_bit;
  logic [4:0] search_code;
  logic [6:0] ones;

  always_ff @(posedge clk or negedge run_late)
    if (!run_late) {cal_last, cal_sync, cal_meta} <= 3'b111;
    else           {cal_last, cal_sync, cal_meta} <= {cal_sync, cal_meta, cal};

  wire cal_edge = cal_sync & ~cal_last;

  assign search_start = search_request && last_tick && (!warm || wrap);

  always_ff @(posedge clk or negedge run_late)
    if (!run_late)         search_request <= 1'b0;
    else if (cal_edge)     search_request <= 1'b1;
    else if (search_start) search_request <= 1'b0;

  // One trial of SEARCH_SAMPLES samples a bit, MSB first, each opened by an
  // integrator reset. The last trial's sample boundary also starts sample 0
  // of a conversion, through the sample counters above.
  wire trial_first = searching && (trial_sample == '0);
  wire trial_last  = trial_sample == 6'(SEARCH_SAMPLES - 1);
  wire keep        = ones > 7'(MID_SCALE);

  always_ff @(posedge clk or negedge run_late)
    if (!run_late) begin
      searching    <= 1'b0;
      trial_sample <= '0;
      trial_bit    <= '0;
      search_code  <= '0;
    end else if (search_start) begin
      searching    <= 1'b1;
      trial_sample <= '0;
      trial_bit    <= 5'b10000;
      search_code  <= 5'b10000;
    end else if (searching && last_tick) begin
      trial_sample <= trial_sample + 1'b1;
      if (trial_last) begin
        search_code <= (keep ? search_code : search_code & ~trial_bit) | (trial_bit >> 1);
        trial_bit   <= trial_bit >> 1;
        if (trial_bit[0]) searching <= 1'b0;
      end
    end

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
  // and its pairs break before they make by LAG cells more. A search trial
  // starts from chop low, which may move it in that reset sample, and has
  // blocks of 16, 32 and 16, so an offset cancels from its count of ones
  // and the conversion after the search starts from chop low as well.
  logic           chop;
  logic [2*LAG:0] chop_chain;

  wire search_chop = (trial_sample == 6'(SEARCH_CHOP))
                   || (trial_sample == 6'(SEARCH_SAMPLES - SEARCH_CHOP));

  always_ff @(negedge clk or negedge run_late)
    if (!run_late)                                       chop <= 1'b0;
    else if (tick == 2'b00 && trial_first)               chop <= 1'b0;
    else if (tick == 2'b00 && searching && search_chop)  chop <= ~chop;
    else if (tick == 2'b00 && !searching
             && position == CHOP_POSITION)               chop <= ~chop;

  assign chop_chain[0] = chop;

  for (genvar i = 0; i < 2 * LAG; i++) begin : chop_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 stage (.A(chop_chain[i]), .X(chop_chain[i+1]));
  end

  (* keep *) sky130_fd_sc_hd__nor2_2 xa_gate (.A(chop_chain[LAG]), .B(chop_chain[2*LAG]), .Y(xa));
  (* keep *) sky130_fd_sc_hd__and2_2 xb_gate (.A(chop_chain[LAG]), .B(chop_chain[2*LAG]), .X(xb));

  // --------------------------------------------------------------------------
  // Integrator reset
  // --------------------------------------------------------------------------

  wire reset_sample = searching ? trial_first : (first_sample | warm);

  assign rst = run_late & ph1 & reset_sample;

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
  // was fed back. Sample 0, the warm-up samples and the first sample of
  // each search trial are decided on a reset state, so they take FIRST_BIT
  // instead. The search counts the ones of BS, so a trial counts the bits
  // that were fed back.
  wire decision = reset_sample ? FIRST_BIT : b;

  always_ff @(posedge clk or negedge run_late)
    if (!run_late) begin
      bs    <= FIRST_BIT;
      frame <= 1'b0;
      ones  <= '0;
    end else if (decision_tick) begin
      bs    <= decision;
      frame <= first_sample & ~searching;
      ones  <= (trial_first ? 7'd0 : ones) + 7'(decision);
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

  // The front end gates each static trim bit with pa and pb in its drivers.
  // A new code and th are taken in tick 0, while the top plates sit on the
  // tap. th is low while the search runs and rises with its result in tick 0
  // of the next sample 0, so the search cell is out of every trial and in
  // every conversion. TRIM_LD is ignored until then.
  logic [4:0] code;
  logic       settled;

  wire [4:0] trim_in     = {trim_in4, trim_in3, trim_in2, trim_in1, trim_in0};
  wire       search_held = searching | ~th;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= 5'(TRIM_RESET);
      th   <= 1'b1;
    end else if (tick == 2'b00) begin
      th <= ~searching;
      if (search_held)  code <= search_code;
      else if (trim_ld) code <= trim_in;
    end

  // READY is low from a CAL edge to the first conversion after the search,
  // and from a load that changes the code outside sample 0 to the next
  // sample 0, so a conversion run wholly with READY high used one code.
  // READY rises with FRAME, a tick after the code, so TRIM is never read
  // on the edge that changes it.
  always_ff @(posedge clk or negedge run_late)
    if (!run_late)                                       settled <= 1'b1;
    else if (cal_edge || search_request || searching)    settled <= 1'b0;
    else if (decision_tick && first_sample)              settled <= 1'b1;
    else if (tick == 2'b00 && trim_ld && !search_held
             && !first_sample && trim_in != code)        settled <= 1'b0;

  assign ready = run_late & settled;

  assign {trim4, trim3, trim2, trim1, trim0} = code;

endmodule
