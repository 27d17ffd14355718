`timescale 1ns / 1ps

module tfc_ctrl_tb;

  localparam real REF_PERIOD = 1000.0;
  localparam int GUARD_CYCLES = 24;
  localparam int MIN_WINDOW = 8;
  localparam real SLOWEST_MHZ = 0.16338;
  // slowest clock for which the datasheet promises every edge in the counter before the sample,
  // three periods within the 22 us from the window's close to the sample at 1 MHz
  localparam real PERMITTED_MHZ = 0.1364;
  localparam real FASTEST_MHZ = 3.5;
  // fastest trim pair (trim_r1 0, trim_r2 15) at fast_hot and 70 C
  localparam real TRIM_FASTEST_MHZ = 4.6591;
  localparam int RANDOM_CONVERSIONS = 1500;
  localparam int STIR_STEPS = 3000;
  // simulated clk_ref cycles before the bench gives up
  localparam longint CYCLE_LIMIT = 4_000_000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        continuous = 1'b0;
  logic [7:0]  blank_cycles = 8'd20;
  logic [15:0] window_cycles = 16'd50;
  logic        clk_osc = 1'b0;
  wire         pd;
  wire  [15:0] count;
  wire         ready;

  tfc_ctrl dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .continuous(continuous),
    .blank_cycles(blank_cycles), .window_cycles(window_cycles), .clk_osc(clk_osc),
    .pd(pd), .count(count), .ready(ready)
  );

  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // fixed-seed random source
  int unsigned seed = 32'h1d2c3b4a;

  function automatic int unsigned next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  function automatic int unsigned pick(int unsigned low, int unsigned high);
    return low + next_random() % (high - low + 1);
  endfunction

  function automatic real uniform();
    return real'(next_random()) / 4294967296.0;
  endfunction

  // oscillator
  // with osc_follows_pd the clock runs only from osc_wake_ns after pd falls, as the macro
  // does, and osc_jitter is the peak share by which each half period moves
  bit  osc_on = 1'b0;
  real osc_period_ns = 1000.0 / FASTEST_MHZ;
  real osc_jitter = 0.0;
  bit  osc_follows_pd = 1'b0;
  real osc_wake_ns = 4000.0;
  int  wake_generation = 0;

  initial forever begin
    wait (osc_on);
    #(osc_period_ns * (0.5 + osc_jitter * (2.0 * uniform() - 1.0)));
    clk_osc = 1'b1;
    #(osc_period_ns * (0.5 + osc_jitter * (2.0 * uniform() - 1.0)));
    clk_osc = 1'b0;
  end

  always @(pd)
    if (osc_follows_pd) begin
      wake_generation++;
      if (pd === 1'b1) osc_on = 1'b0;
      else wake_after(wake_generation);
    end

  task automatic wake_after(int generation);
    fork
      begin
        #(osc_wake_ns);
        if (generation == wake_generation && osc_follows_pd && pd === 1'b0) osc_on = 1'b1;
      end
    join_none
  endtask

  // reference model
  // a conversion accepted at clk_ref edge s releases pd there, opens the window at edge
  // s + 1 + blank_cycles, holds it for max(window_cycles, 8) edges, raises ready
  // GUARD_CYCLES edges after it closes, and one edge later restarts (continuous) or raises pd,
  // reading blank_cycles at s, window_cycles when the window opens and continuous at the end
  //
  // clk_osc edge k is counted when edge k - 2 fell in (t_open, t_close], because the enable
  // passes two flops, and only if edge k comes two clk_ref cycles before ready, when the Gray
  // sampler takes the count. No flop goes metastable in RTL, so the expected count is exact,
  // where silicon may gain or lose one edge at each end of the window.
  //
  // A clock at or above PERMITTED_MHZ must also put three edges between the close and the
  // sample, whatever GUARD_CYCLES says, because a late resolution of the enable's first flop
  // admits one more edge and silicon needs it in the counter too.
  longint edge_index = 0;
  int     reset_age = 0;
  bit     model_busy = 1'b0;
  longint open_edge, close_edge, ready_edge, end_edge;
  realtime t_open, t_close, t_sample;
  bit     window_known = 1'b0;
  int     inside_edges = 0;
  int     after_edges = 0;
  bit     guard_steady = 1'b0;
  int     last_lost = 0;
  bit     model_pd = 1'b1;
  bit     model_ready = 1'b0;
  logic [15:0] model_count = 16'd0;
  int     conversions_done = 0;

  int checks = 0;
  int guard_checks = 0;
  int zero_counts = 0;
  int saturated_counts = 0;
  int shortest_windows = 0;
  int slow_clock_counts = 0;
  int failures = 0;
  int protocol_misses = 0;
  int messages = 0;
  string case_name = "reset";

  task automatic report_miss(string text);
    failures++;
    if (messages < 30) begin
      messages++;
      $display("miss: %s at %0.3f us, edge %0d: %s", case_name, $realtime / 1000.0, edge_index, text);
    end
  endtask

  function automatic int expected_count();
    int lost;
    int total;
    lost = (after_edges >= 2) ? 0 : 2 - after_edges;
    last_lost = lost;
    total = inside_edges - lost;
    if (total < 0) total = 0;
    if (total > 65535) total = 65535;
    return total;
  endfunction

  task automatic accept(longint accepted_edge);
    model_busy   = 1'b1;
    model_pd     = 1'b0;
    model_ready  = 1'b0;
    open_edge    = accepted_edge + 1 + blank_cycles;
    close_edge   = -1;
    ready_edge   = -1;
    end_edge     = -1;
    window_known = 1'b0;
    inside_edges = 0;
    after_edges  = 0;
  endtask

  always @(negedge rst_n) begin
    reset_age    = 0;
    model_busy   = 1'b0;
    model_pd     = 1'b1;
    model_ready  = 1'b0;
    model_count  = 16'd0;
    window_known = 1'b0;
  end

  always @(posedge clk_ref) begin
    edge_index++;
    if (edge_index > CYCLE_LIMIT) begin
      $display("logic_tb error: cycle limit of %0d clk_ref cycles reached", CYCLE_LIMIT);
      $fatal(1);
    end

    if (rst_n !== 1'b1) begin
      reset_age = 0;
    end else if (reset_age < 2) begin
      reset_age++;
    end else if (!model_busy) begin
      if (start) accept(edge_index);
    end else if (edge_index == open_edge) begin
      close_edge   = open_edge + ((window_cycles < MIN_WINDOW) ? MIN_WINDOW : window_cycles);
      ready_edge   = close_edge + GUARD_CYCLES;
      end_edge     = ready_edge + 1;
      t_open       = $realtime;
      t_close      = t_open + (close_edge - open_edge) * REF_PERIOD;
      t_sample     = t_close + (GUARD_CYCLES - 2) * REF_PERIOD;
      window_known = 1'b1;
    end else if (edge_index == close_edge) begin
      guard_steady = osc_on;
    end else if (edge_index == ready_edge) begin
      check_guard();
      model_count  = expected_count();
      model_ready  = 1'b1;
      if (model_count == 16'd0) zero_counts++;
      if (model_count == 16'hFFFF) saturated_counts++;
      if (close_edge - open_edge == MIN_WINDOW) shortest_windows++;
      if (osc_period_ns > REF_PERIOD) slow_clock_counts++;
      window_known = 1'b0;
      conversions_done++;
      checks++;
      fork check_count(model_count); join_none
    end else if (edge_index == end_edge) begin
      if (continuous) begin
        accept(edge_index);
      end else begin
        model_busy = 1'b0;
        model_pd   = 1'b1;
      end
    end
  end

  always @(negedge osc_on) guard_steady = 1'b0;

  task automatic check_guard();
    if (guard_steady && (1.0 + 2.0 * osc_jitter) * osc_period_ns <= 1000.0 / PERMITTED_MHZ) begin
      guard_checks++;
      if (after_edges < 3)
        report_miss($sformatf("only %0d clk_osc edges from the window's close to the sample at %0.4f MHz",
                              after_edges, 1000.0 / osc_period_ns));
    end
  endtask

  always @(posedge clk_osc)
    if (window_known) begin
      if ($realtime > t_open && $realtime <= t_close) inside_edges++;
      else if ($realtime > t_close && $realtime < t_sample) after_edges++;
    end

  task automatic check_count(logic [15:0] expected);
    #(REF_PERIOD / 4);
    if (rst_n === 1'b1 && count !== expected)
      report_miss($sformatf("count %0d, expected %0d (%0d edges in the window)", count, expected,
                            inside_edges));
  endtask

  // outputs against the model, every cycle, one miss for each run of mismatching cycles
  bit in_mismatch = 1'b0;

  always @(posedge clk_ref) begin
    #(REF_PERIOD / 4);
    if (edge_index > 2) begin
      // Icarus 13 evaluates $isunknown wrongly inside a condition, so test the XOR reduction
      if ((^{pd, ready, count}) === 1'bx || pd !== model_pd || ready !== model_ready ||
          count !== model_count) begin
        if (!in_mismatch) begin
          protocol_misses++;
          report_miss($sformatf("pd %b ready %b count %0d, model pd %b ready %b count %0d",
                                pd, ready, count, model_pd, model_ready, model_count));
        end
        in_mismatch = 1'b1;
      end else begin
        in_mismatch = 1'b0;
      end
    end
  end

  // stimulus helpers, inputs change on the falling edge of clk_ref
  task automatic cycles(int number);
    repeat (number) @(negedge clk_ref);
  endtask

  task automatic set_clock(real mhz, real jitter = 0.0);
    if (mhz <= 0.0) begin
      osc_on = 1'b0;
    end else begin
      osc_period_ns = 1000.0 / mhz;
      osc_jitter = jitter;
      osc_on = 1'b1;
    end
  endtask

  task automatic pulse_start(int length = 1);
    @(negedge clk_ref);
    start = 1'b1;
    cycles(length);
    start = 1'b0;
  endtask

  task automatic wait_idle();
    @(negedge clk_ref);
    while (model_busy) @(negedge clk_ref);
    cycles(2);
  endtask

  task automatic convert(string name, real mhz, int blank, int window);
    case_name = name;
    blank_cycles = blank[7:0];
    window_cycles = window[15:0];
    set_clock(mhz);
    pulse_start();
    wait_idle();
  endtask

  task automatic apply_reset(real low_ns);
    #(low_ns * 0.37 + 0.3);
    rst_n = 1'b0;
    #(low_ns);
    rst_n = 1'b1;
    cycles(4);
  endtask

  // random conversions
  task automatic random_conversion(int index);
    real mhz;
    int  mode;
    int  stop_at;
    int  base;

    case_name = $sformatf("random %0d", index);
    mode = pick(0, 99);

    if (mode < 4) mhz = 0.0;
    else if (mode < 8) mhz = SLOWEST_MHZ;
    else if (mode < 12) mhz = PERMITTED_MHZ;
    else if (mode < 20) mhz = FASTEST_MHZ;
    else if (mode < 45) mhz = PERMITTED_MHZ + (1.0 - PERMITTED_MHZ) * uniform();
    else mhz = PERMITTED_MHZ * $pow(FASTEST_MHZ / PERMITTED_MHZ, uniform());

    osc_follows_pd = (pick(0, 3) == 0);
    osc_wake_ns = 1000.0 + 9000.0 * uniform();
    if (osc_follows_pd) begin
      osc_period_ns = (mhz > 0.0) ? 1000.0 / mhz : osc_period_ns;
      osc_jitter = 0.02 * uniform();
      osc_on = 1'b0;
    end else begin
      set_clock(mhz, 0.02 * uniform());
    end

    blank_cycles = (pick(0, 9) == 0) ? pick(0, 255) : pick(0, 30);
    base = pick(0, 99);
    if (base < 10) window_cycles = pick(0, 8);
    else if (base < 90) window_cycles = pick(9, 400);
    else window_cycles = pick(401, 3000);

    continuous = (pick(0, 4) == 0);
    pulse_start(pick(1, 3));

    // start pulses, input changes, stops and resets while it runs
    // a start held high when a conversion ends begins the next one, so the stimulus stops
    // after STIR_STEPS and the last conversion must then end within the longest window
    stop_at = (mhz > 0.0 && pick(0, 19) == 0) ? pick(1, 200) : -1;
    for (int step = 0; model_busy || step < 3; step++) begin
      @(negedge clk_ref);
      if (step < STIR_STEPS) begin
        if (pick(0, 29) == 0) start = ~start;
        if (pick(0, 49) == 0) window_cycles = pick(0, 400);
        if (pick(0, 49) == 0) blank_cycles = pick(0, 30);
        if (continuous && pick(0, 99) == 0) continuous = 1'b0;
        if (pick(0, 399) == 0) begin
          case_name = $sformatf("random %0d, reset", index);
          apply_reset(pick(1, 3000));
        end
      end else begin
        start = 1'b0;
        continuous = 1'b0;
      end
      if (step == stop_at) begin
        osc_follows_pd = 1'b0;
        osc_on = 1'b0;
      end
      if (step > STIR_STEPS + 4000) begin
        report_miss("conversion never finished");
        break;
      end
    end
    start = 1'b0;
    continuous = 1'b0;
    osc_follows_pd = 1'b0;
    wait_idle();
  endtask

  // directed cases, then random ones
  int target;
  int most_lost;
  real below_permitted[3] = '{0.1, 0.08, 0.04};

  initial begin
    rst_n = 1'b0;
    #(3.3 * REF_PERIOD);
    rst_n = 1'b1;
    cycles(4);

    convert("stopped clock after reset", 0.0, 20, 50);
    convert("3.5 MHz, default blank, window 50", FASTEST_MHZ, 20, 50);
    convert("3.5 MHz, window 5000", FASTEST_MHZ, 20, 5000);
    convert("4.66 MHz, window 5000", TRIM_FASTEST_MHZ, 20, 5000);
    convert("stopped clock after a full count", 0.0, 20, 5000);
    convert("0.16 MHz, window 8", SLOWEST_MHZ, 20, 8);
    convert("0.16 MHz, window 50", SLOWEST_MHZ, 0, 50);
    convert("0.16 MHz, window 5000", SLOWEST_MHZ, 255, 5000);
    convert("0.5 MHz, window 0", 0.5, 20, 0);
    convert("0.8 MHz, window 1", 0.8, 20, 1);
    convert("0.999 MHz, window 7", 0.999, 0, 7);
    convert("1 MHz, window 100", 1.0, 3, 100);
    convert("3.5 MHz, window 0", FASTEST_MHZ, 0, 0);
    convert("3.5 MHz, window 1", FASTEST_MHZ, 1, 1);
    convert("3.5 MHz, window 8", FASTEST_MHZ, 2, 8);
    convert("0.16 MHz, window 65535", SLOWEST_MHZ, 20, 65535);
    convert("3.5 MHz, window 65535, saturated", FASTEST_MHZ, 20, 65535);
    convert("3.5 MHz, about 65534 edges", FASTEST_MHZ, 20, 18724);
    convert("3.5 MHz, about 65537 edges", FASTEST_MHZ, 20, 18725);
    for (int phase = 0; phase < 6; phase++)
      convert($sformatf("about 65535 edges, phase %0d", phase), 65535.0 / 18725.0, 20 + phase, 18725);
    convert("stopped clock after saturation", 0.0, 20, 8);

    // slowest permitted clock at many phases
    for (int phase = 0; phase < 12; phase++)
      convert($sformatf("0.1364 MHz, phase %0d", phase), PERMITTED_MHZ, 3 * phase, 40 + phase);

    // slower clocks, where edges admitted by the enable can land after the sample
    foreach (below_permitted[index]) begin
      most_lost = 0;
      for (int phase = 0; phase < 16; phase++) begin
        convert($sformatf("%0.3f MHz, phase %0d", below_permitted[index], phase), below_permitted[index],
                phase, 30 + 7 * phase);
        if (last_lost > most_lost) most_lost = last_lost;
      end
      $display("below the permitted clock: %0.3f MHz, at most %0d admitted edges after the sample",
               below_permitted[index], most_lost);
    end

    // start during every phase of a conversion
    case_name = "start during a conversion";
    set_clock(2.0);
    blank_cycles = 10;
    window_cycles = 40;
    pulse_start();
    for (int phase = 0; phase < 70; phase += 3) begin
      @(negedge clk_ref);
      start = 1'b1;
      @(negedge clk_ref);
      start = 1'b0;
    end
    wait_idle();

    // start held high restarts once idle
    case_name = "start held high";
    @(negedge clk_ref);
    start = 1'b1;
    cycles(120);
    start = 1'b0;
    wait_idle();

    // continuous and back to single-shot
    case_name = "continuous, 3.5 MHz";
    continuous = 1'b1;
    blank_cycles = 5;
    window_cycles = 30;
    set_clock(FASTEST_MHZ, 0.01);
    pulse_start();
    target = conversions_done + 40;
    wait (conversions_done >= target);
    case_name = "continuous to single-shot";
    @(negedge clk_ref);
    continuous = 1'b0;
    wait_idle();

    case_name = "continuous, clock stopping";
    continuous = 1'b1;
    blank_cycles = 0;
    window_cycles = 8;
    set_clock(0.4);
    pulse_start();
    cycles(200);
    osc_on = 1'b0;
    cycles(200);
    continuous = 1'b0;
    wait_idle();

    // macro clock that starts after a wake-up delay
    case_name = "clock waking inside the window";
    osc_follows_pd = 1'b1;
    osc_wake_ns = 6300.0;
    osc_period_ns = 1000.0 / 1.9;
    osc_on = 1'b0;
    convert("clock waking inside the window", 1.9, 2, 60);
    case_name = "clock waking, continuous";
    continuous = 1'b1;
    pulse_start();
    cycles(800);
    continuous = 1'b0;
    wait_idle();
    osc_follows_pd = 1'b0;

    // clock stopping in the window
    case_name = "clock stopping in the window";
    set_clock(3.0);
    blank_cycles = 20;
    window_cycles = 100;
    pulse_start();
    cycles(70);
    osc_on = 1'b0;
    wait_idle();
    convert("stopped clock after a stop in the window", 0.0, 20, 100);

    // reset in every phase of a conversion, then a clean conversion
    for (int delay = 1; delay < 120; delay += 7) begin
      case_name = $sformatf("reset %0d cycles into a conversion", delay);
      set_clock(delay % 2 ? 0.6 : FASTEST_MHZ);
      blank_cycles = 20;
      window_cycles = 60;
      continuous = delay % 3 == 0;
      pulse_start();
      cycles(delay);
      apply_reset(delay * 40.0);
      continuous = 1'b0;
      wait_idle();
      convert($sformatf("after reset %0d cycles in, clock stopped", delay), 0.0, 5, 20);
      convert($sformatf("after reset %0d cycles in, clock running", delay), 1.7, 5, 20);
    end

    for (int index = 0; index < RANDOM_CONVERSIONS; index++)
      random_conversion(index);

    cycles(10);
    $display("logic_tb checks = %0d", checks);
    $display("logic_tb guard_checks = %0d", guard_checks);
    $display("logic_tb failures = %0d", failures);
    $display("logic_tb protocol_misses = %0d", protocol_misses);
    $display("logic_tb cycles = %0d", edge_index);
    $display("logic_tb zero_counts = %0d", zero_counts);
    $display("logic_tb saturated_counts = %0d", saturated_counts);
    $display("logic_tb shortest_windows = %0d", shortest_windows);
    $display("logic_tb slow_clock_counts = %0d", slow_clock_counts);
    $display("logic_tb done");
    $finish;
  end

endmodule
