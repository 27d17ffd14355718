`timescale 1ns / 1ps

module system_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        continuous,
  input  logic [7:0]  blank_cycles,
  input  logic [15:0] window_cycles,
  input  logic        clk_osc,
  output logic        pd_n,
  output logic [15:0] count,
  output logic        ready,
  output logic        enable
);

  logic pd;

  tfc_ctrl control (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .continuous(continuous),
    .blank_cycles(blank_cycles), .window_cycles(window_cycles), .clk_osc(clk_osc),
    .pd(pd), .count(count), .ready(ready)
  );

  // d_cosim outputs start at zero, which must mean power-down, so pd leaves inverted
  assign pd_n = ~pd;

  // window enable in the clk_ref domain, before its synchroniser
  assign enable = control.window_enable;

endmodule
