// ============================================================================
// cell_models.sv  timed models of the kit cells placed in cdc_logic
// ============================================================================

`timescale 1ns / 1ps

// The kit's own Verilog models have no delay, so the phase gaps would
// collapse to zero. These delays are typical-corner estimates.

module sky130_fd_sc_hd__clkdlybuf4s50_1 (input A, output X);
  assign #0.35 X = A;
endmodule

module sky130_fd_sc_hd__nor2_2 (input A, input B, output Y);
  assign #0.08 Y = ~(A | B);
endmodule

module sky130_fd_sc_hd__and2_2 (input A, input B, output X);
  assign #0.12 X = A & B;
endmodule

module sky130_fd_sc_hd__and3_2 (input A, input B, input C, output X);
  assign #0.14 X = A & B & C;
endmodule

module sky130_fd_sc_hd__mux2_1 (input A0, input A1, input S, output X);
  assign #0.15 X = S ? A1 : A0;
endmodule
