`timescale 1ns / 1ps

module tfc_ctrl_reset_tb;

  localparam real REF_PERIOD = 1000.0;
  // simulated clk_ref cycles before the bench gives up
  localparam int CYCLE_LIMIT = 200_000;

  logic        clk_ref = 1'b0;
  logic        ref_running = 1'b1;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        continuous = 1'b0;
  logic [7:0]  blank_cycles = 8'd20;
  logic [15:0] window_cycles = 16'd50;
  logic        clk_osc = 1'b0;
  real         osc_period_ns = 0.0;
  wire         pd;
  wire  [15:0] count;
  wire         ready;

  tfc_ctrl dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .continuous(continuous),
    .blank_cycles(blank_cycles), .window_cycles(window_cycles), .clk_osc(clk_osc),
    .pd(pd), .count(count), .ready(ready)
  );

  initial forever begin
    #(REF_PERIOD / 2);
    if (ref_running) clk_ref = ~clk_ref;
  end

  initial forever begin
    wait (osc_period_ns > 0.0);
    #(osc_period_ns / 2) clk_osc = 1'b1;
    #(osc_period_ns / 2) clk_osc = 1'b0;
  end

  int cycles_seen = 0;

  always @(posedge clk_ref) begin
    cycles_seen++;
    if (cycles_seen > CYCLE_LIMIT) begin
      $display("logic_reset error: cycle limit of %0d clk_ref cycles reached", CYCLE_LIMIT);
      $fatal(1);
    end
  end

  // checks
  // each output (pd, ready, count) found X or Z at a point adds one unknown, and every point
  // comes after the first reset
  int points = 0;
  int unknowns = 0;
  int wrong_values = 0;
  string phase = "power-up";

  task automatic check(string where, bit in_reset);
    int found;
    points++;
    found = ((pd === 1'bx || pd === 1'bz) ? 1 : 0) + ((ready === 1'bx || ready === 1'bz) ? 1 : 0) +
            (((^count) === 1'bx) ? 1 : 0);
    unknowns += found;
    if (found > 0)
      $display("unknown: %s, %s: pd %b ready %b count %b", phase, where, pd, ready, count);
    if (in_reset && (pd !== 1'b1 || ready !== 1'b0 || count !== 16'd0)) begin
      wrong_values++;
      $display("wrong reset value: %s, %s: pd %b ready %b count %h", phase, where, pd, ready, count);
    end
  endtask

  task automatic cycles(int number);
    repeat (number) @(negedge clk_ref);
  endtask

  // reset at an odd time, checked at once, while held and after release
  task automatic pulse_reset(int held_cycles);
    #(REF_PERIOD * 0.21 + 0.7);
    rst_n = 1'b0;
    #1;
    check("1 ns after reset asserted", 1'b1);
    for (int i = 0; i < held_cycles; i++) begin
      @(negedge clk_ref);
      check($sformatf("reset held, cycle %0d", i), 1'b1);
    end
    #(REF_PERIOD * 0.13);
    rst_n = 1'b1;
    for (int i = 0; i < 4; i++) begin
      @(negedge clk_ref);
      check($sformatf("cycle %0d after release", i), 1'b1);
    end
  endtask

  // a conversion with a stopped clk_osc, checked every cycle up to ready and after it
  task automatic stopped_conversion();
    int waited;
    osc_period_ns = 0.0;
    blank_cycles = 4;
    window_cycles = 8;
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    waited = 0;
    while (ready !== 1'b1 && waited < 100) begin
      @(negedge clk_ref);
      check("stopped-clock conversion", 1'b0);
      waited++;
    end
    cycles(3);
    check("after ready of a stopped-clock conversion", 1'b0);
    if (ready !== 1'b1 || count !== 16'd0) begin
      wrong_values++;
      $display("wrong value: %s, stopped-clock conversion: ready %b count %h", phase, ready, count);
    end
  endtask

  // reset part way through a conversion
  task automatic reset_into_conversion(string name, real osc_mhz, int delay, bit repeat_mode);
    phase = name;
    osc_period_ns = (osc_mhz > 0.0) ? 1000.0 / osc_mhz : 0.0;
    blank_cycles = 10;
    window_cycles = 30;
    continuous = repeat_mode;
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    cycles(delay);
    pulse_reset(3);
    continuous = 1'b0;
    stopped_conversion();
  endtask

  initial begin
    // power-up with clk_osc unknown and reset asserted before the first clk_ref edge
    clk_osc = 1'bx;
    #(REF_PERIOD * 0.2);
    phase = "power-up";
    rst_n = 1'b0;
    #1;
    check("1 ns after reset asserted, no clock edge yet", 1'b1);
    cycles(3);
    check("reset held", 1'b1);
    clk_osc = 1'b0;
    #(REF_PERIOD * 0.37);
    rst_n = 1'b1;
    for (int i = 0; i < 4; i++) begin
      @(negedge clk_ref);
      check($sformatf("cycle %0d after release", i), 1'b1);
    end
    stopped_conversion();

    // reset while clk_ref is stopped
    phase = "clk_ref stopped";
    ref_running = 1'b0;
    #(REF_PERIOD * 3.3);
    rst_n = 1'b0;
    #1;
    check("1 ns after reset asserted", 1'b1);
    #(REF_PERIOD * 2.0);
    check("reset held", 1'b1);
    rst_n = 1'b1;
    #(REF_PERIOD * 0.4);
    ref_running = 1'b1;
    cycles(4);
    check("after release", 1'b1);
    stopped_conversion();

    // reset in every phase of a conversion
    reset_into_conversion("reset in blank, clock stopped", 0.0, 3, 1'b0);
    reset_into_conversion("reset in blank, 3.5 MHz", 3.5, 5, 1'b0);
    reset_into_conversion("reset in window, 3.5 MHz", 3.5, 20, 1'b0);
    reset_into_conversion("reset in window, 0.16 MHz", 0.16338, 25, 1'b0);
    reset_into_conversion("reset in window, clock stopped", 0.0, 25, 1'b0);
    reset_into_conversion("reset in guard, 3.5 MHz", 3.5, 45, 1'b0);
    reset_into_conversion("reset in guard, 0.16 MHz", 0.16338, 55, 1'b0);
    reset_into_conversion("reset with ready high, 3.5 MHz", 3.5, 66, 1'b0);
    reset_into_conversion("reset in continuous mode, 3.5 MHz", 3.5, 130, 1'b1);
    reset_into_conversion("reset in continuous mode, 0.8 MHz", 0.8, 97, 1'b1);

    $display("logic_reset points = %0d", points);
    $display("logic_reset unknowns = %0d", unknowns);
    $display("logic_reset wrong_values = %0d", wrong_values);
    $display("logic_reset done");
    $finish;
  end

endmodule
