`timescale 1ns / 1ps

module tfc_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        continuous,
  input  logic [7:0]  blank_cycles,
  input  logic [15:0] window_cycles,
  input  logic        clk_osc,
  output logic        pd,
  output logic [15:0] count,
  output logic        ready
);

  // sample guard, from the window's close to ready
  // the counter can still step up to three clk_osc periods after the window closes (the first
  // edge, the second synchroniser stage and one more edge if the first stage goes metastable),
  // 18.4 us at 0.163 MHz, the slowest trim pair at slow_cold and 0 C, and the Gray bits then
  // need two clk_ref edges, so 21 cycles at 1 MHz is the least and 24 leave 3 us of margin
  localparam logic [15:0] GUARD_CYCLES = 16'd24;
  localparam logic [15:0] MIN_WINDOW = 16'd8;

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] BLANK  = 3'd1;
  localparam logic [2:0] WINDOW = 3'd2;
  localparam logic [2:0] GUARD  = 3'd3;
  localparam logic [2:0] DONE   = 3'd4;

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic       reset_ref_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_ref_n = reset_pipe[1];

  logic [2:0]  state;
  logic [15:0] timer;
  logic        window_enable;
  logic        osc_run;
  logic [15:0] gray_meta;
  logic [15:0] gray_sync;
  logic [15:0] window_length;
  logic        enable_meta;
  logic        enable_sync;
  logic [15:0] binary_count;
  logic [15:0] binary_next;
  logic [15:0] gray_code;

  // sequencer
  assign window_length = (window_cycles < MIN_WINDOW) ? MIN_WINDOW : window_cycles;

  always_ff @(posedge clk_ref or negedge reset_ref_n)
    if (!reset_ref_n) begin
      state         <= IDLE;
      timer         <= '0;
      window_enable <= 1'b0;
      osc_run       <= 1'b0;
      pd            <= 1'b1;
      ready         <= 1'b0;
      count         <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state   <= BLANK;
            timer   <= {8'd0, blank_cycles};
            osc_run <= 1'b1;
            pd      <= 1'b0;
            ready   <= 1'b0;
          end

        BLANK:
          if (timer == 16'd0) begin
            state         <= WINDOW;
            timer         <= window_length - 16'd1;
            window_enable <= 1'b1;
          end else begin
            timer <= timer - 16'd1;
          end

        WINDOW:
          if (timer == 16'd0) begin
            state         <= GUARD;
            timer         <= GUARD_CYCLES - 16'd1;
            window_enable <= 1'b0;
          end else begin
            timer <= timer - 16'd1;
          end

        GUARD:
          if (timer == 16'd0) begin
            state   <= DONE;
            count   <= gray_to_binary(gray_sync);
            ready   <= 1'b1;
            osc_run <= 1'b0;
          end else begin
            timer <= timer - 16'd1;
          end

        DONE:
          if (continuous) begin
            state   <= BLANK;
            timer   <= {8'd0, blank_cycles};
            osc_run <= 1'b1;
            ready   <= 1'b0;
          end else begin
            state <= IDLE;
            pd    <= 1'b1;
          end

        default: state <= IDLE;
      endcase
    end

  // count sampler
  always_ff @(posedge clk_ref or negedge reset_ref_n)
    if (!reset_ref_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray_code;
      gray_sync <= gray_meta;
    end

  function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
    logic [15:0] binary;
    binary[15] = gray[15];
    for (int i = 14; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // oscillator domain
  // osc_run clears every flop here asynchronously, so a stopped clk_osc reads zero, and its
  // release is not synchronised because it comes at least one clk_ref cycle ahead of
  // window_enable, when every flop here still holds its reset value at D
  assign binary_next = binary_count + 16'd1;

  always_ff @(posedge clk_osc or negedge osc_run)
    if (!osc_run) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= window_enable;
      enable_sync <= enable_meta;
    end

  always_ff @(posedge clk_osc or negedge osc_run)
    if (!osc_run) begin
      binary_count <= '0;
      gray_code    <= '0;
    end else if (enable_sync && binary_count != 16'hFFFF) begin
      binary_count <= binary_next;
      gray_code    <= binary_next ^ (binary_next >> 1);
    end

endmodule
