`timescale 1ns / 1ps

module system_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        continuous,
  input  logic [7:0]  blank_cycles,
  input  logic [15:0] window_cycles,
  input  logic        clk_osc,
  output logic        pd,
  output logic [15:0] count,
  output logic        ready,
  output logic        window
);

  tfc_ctrl control (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .continuous(continuous),
    .blank_cycles(blank_cycles), .window_cycles(window_cycles), .clk_osc(clk_osc),
    .pd(pd), .count(count), .ready(ready)
  );

  // the counter steps on the clk_osc edges at which this synchronised enable is high
  assign window = control.enable_sync;

endmodule
