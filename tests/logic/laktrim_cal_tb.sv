`timescale 1ns / 1ps

module laktrim_cal_tb #(parameter int N_AMP = 6);

  localparam int CAL_EDGES = 2 + 6 * (N_AMP + 2) + 1;
  localparam int MAX_EDGES = 4 * CAL_EDGES;

  typedef struct packed {
    logic cal, amp_rst, strobe;
    logic [5:0] trim;
    logic half_on_e1, done;
  } outputs_t;

  localparam outputs_t RESET_OUTPUTS = {3'b110, 6'b100000, 2'b00};

  logic clk = 1'b0;
  logic rst_n;
  logic decision = 1'b0;
  logic cal, amp_rst, strobe, half_on_e1, done;
  logic [5:0] trim;

  int passed = 0;
  int failed = 0;

  laktrim_cal #(.N_AMP(N_AMP)) dut (.*);
  laktrim_schedule #(.N_AMP(N_AMP)) schedule (.*);

  function automatic outputs_t sample();
    return {cal, amp_rst, strobe, trim, half_on_e1, done};
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // clock, 10 MHz, freezes in its present state while clk_run is low
  bit clk_run = 1'b1;

  initial forever begin
    #50;
    if (clk_run)
      clk = ~clk;
  end

  // analog stand-in
  // offsets and weights are in units of the bit-0 step. A set bit steers
  // +w/2 of correction, a clear bit -w/2, and the half-step element adds
  // -w0/4 on its calibration side and +w0/4 once half_on_e1 is high.
  real weight [6];
  real offset = 0.0;
  int noise_seed = 7;

  function automatic real residual(logic [5:0] code, logic half);
    real r = offset + (half ? 0.25 : -0.25) * weight[0];
    for (int k = 0; k < 6; k++)
      r += (code[k] ? 0.5 : -0.5) * weight[k];
    return r;
  endfunction

  function automatic void set_weights(real ratio);
    weight[0] = 1.0;
    for (int k = 1; k < 6; k++)
      weight[k] = weight[k - 1] * ratio;
  endfunction

  // the latch resolves shortly after strobe rises and holds until it falls.
  // Outside that window decision is scrambled, so that a sample taken at any
  // other edge gives a wrong code.
  always @(posedge strobe) begin
    #5;
    decision = residual(trim, half_on_e1) > 0.0;
  end

  always @(negedge strobe or posedge amp_rst) begin
    #1;
    decision = $random(noise_seed);
  end

  // reference search and its expected outputs
  function automatic logic [5:0] reference_code();
    logic [5:0] code = 6'b000000;
    for (int k = 5; k >= 0; k--)
      if (residual(code | (6'b1 << k), 1'b0) <= 0.0)
        code[k] = 1'b1;
    return code;
  endfunction

  function automatic logic [5:0] highest_code_at_or_below_zero();
    logic [5:0] code = 6'd0;
    for (int c = 1; c < 64; c++)
      if (residual(6'(c), 1'b0) <= 0.0)
        code = 6'(c);
    return code;
  endfunction

  function automatic outputs_t expected_at(int edge_index, logic [5:0] code);
    outputs_t e = RESET_OUTPUTS;
    int step, bit_index, phase;
    if (edge_index >= CAL_EDGES) begin
      e.cal = 1'b0;
      e.amp_rst = 1'b0;
      e.trim = code;
      e.half_on_e1 = 1'b1;
      e.done = 1'b1;
    end else if (edge_index >= 3) begin
      step = edge_index - 3;
      bit_index = 5 - step / (N_AMP + 2);
      phase = step % (N_AMP + 2);
      e.cal = 1'b1;
      e.amp_rst = phase == 0;
      e.strobe = phase == N_AMP + 1;
      e.trim = (code & (6'b111111 << (bit_index + 1))) | (6'b1 << bit_index);
    end
    return e;
  endfunction

  // sequence monitor
  bit checking = 1'b0;
  logic [5:0] expected_code;
  int edge_count = 0;
  int sequence_errors = 0;
  int stray_changes = 0;
  realtime last_event = 0.0;

  always @(posedge clk or negedge rst_n)
    if (rst_n !== 1'b1)
      edge_count = 0;
    else
      edge_count++;

  always @(posedge clk) begin
    last_event = $realtime;
    if (checking && rst_n === 1'b1) begin
      #1;
      if (sample() !== expected_at(edge_count, expected_code)) begin
        if (sequence_errors < 5)
          $display("  edge %0d: outputs %b, expected %b", edge_count, sample(),
                   expected_at(edge_count, expected_code));
        sequence_errors++;
      end
    end
  end

  always @(negedge rst_n) begin
    last_event = $realtime;
    if (checking) begin
      #1;
      if (sample() !== RESET_OUTPUTS) begin
        $display("  reset at %0t: outputs %b", $realtime, sample());
        sequence_errors++;
      end
    end
  end

  // outputs may move only at a rising clk edge or when reset asserts
  always @(cal or amp_rst or strobe or trim or half_on_e1 or done)
    if (checking && $realtime != last_event) begin
      $display("  output change at %0t away from any edge", $realtime);
      stray_changes++;
    end

  task automatic pause_clock(input bit level, input int cycles);
    outputs_t held;
    if (clk !== level)
      @(clk);
    clk_run = 1'b0;
    #1 held = sample();
    #(cycles * 100);
    check(sample() === held, $sformatf("outputs hold with clk stopped %s",
                                          level ? "high" : "low"));
    clk_run = 1'b1;
  endtask

  // one calibration from reset, optionally with reset asserted again after
  // abort_edge edges or with the clock stopped for 20 cycles after stop_edge
  task automatic calibrate(input string name, input real offset_lsb,
                           input int release_delay = 40, input int abort_edge = 0,
                           input int stop_edge = 0, input bit stop_high = 1'b0);
    int edges;
    real r;
    string tag;

    tag = $sformatf("%s offset %0.3f", name, offset_lsb);
    @(posedge clk);
    #30 rst_n = 1'b0;

    offset = offset_lsb;
    expected_code = reference_code();
    sequence_errors = 0;
    stray_changes = 0;
    checking = 1'b1;
    repeat (2) @(posedge clk);
    #(release_delay) rst_n = 1'b1;

    if (abort_edge > 0) begin
      repeat (abort_edge) @(posedge clk);
      #30 rst_n = 1'b0;
      #1 check(sample() === RESET_OUTPUTS, {tag, ": reset asserts at once"});
      repeat (3) @(posedge clk);
      #(release_delay) rst_n = 1'b1;
    end

    edges = 0;
    while (edges < MAX_EDGES && done !== 1'b1) begin
      @(posedge clk);
      edges++;
      #1;
      if (edges == stop_edge && done !== 1'b1)
        pause_clock(stop_high, 20);
    end
    check(edges == CAL_EDGES, $sformatf("%s: done after %0d edges, expected %0d",
                                         tag, edges, CAL_EDGES));

    repeat (5) @(posedge clk);
    #1;
    check(trim === expected_code, $sformatf("%s: code %0d, expected %0d",
                                             tag, trim, expected_code));
    check(sequence_errors == 0 && stray_changes == 0,
          $sformatf("%s: output sequence, %0d wrong cycles, %0d stray changes",
                    tag, sequence_errors, stray_changes));

    // residual within half a step wherever the search is not saturated
    if (residual(6'd0, 1'b0) <= 0.0 && residual(6'd63, 1'b0) > -weight[0]) begin
      r = residual(trim, half_on_e1);
      check(r > -0.5 * weight[0] && r <= 0.5 * weight[0],
            $sformatf("%s: held residual %0.4f", tag, r));
    end
    checking = 1'b0;
  endtask

  // edges at which a test resets again or stops the clock
  function automatic int abort_edge(int j);
    case (j)
      0, 1, 2, 3: return j + 1;
      4: return 3 + N_AMP;
      5: return 4 + N_AMP;
      6: return 12 + 2 * N_AMP;
      7: return CAL_EDGES - 1;
      8: return CAL_EDGES;
      default: return CAL_EDGES + 10;
    endcase
  endfunction

  function automatic int stop_edge(int j);
    case (j)
      0, 1, 2, 3: return j + 1;
      4: return 2 + N_AMP;
      5: return 3 + N_AMP;
      6: return 4 + N_AMP;
      default: return CAL_EDGES - 1;
    endcase
  endfunction

  initial begin
    outputs_t now;
    real x;

    set_weights(2.0);

    // reset from power-up, before any clock edge
    #10 rst_n = 1'b0;
    schedule.enable = 1'b1;
    #1 now = sample();
    check(!$isunknown(now) && now === RESET_OUTPUTS,
          $sformatf("outputs known in reset before any clock, %b", now));

    // binary array, every eighth of a step over the range and beyond
    for (int i = -272; i <= 272; i++) begin
      offset = i / 8.0;
      check(reference_code() === highest_code_at_or_below_zero(),
            $sformatf("reference search at offset %0.3f", offset));
      calibrate("binary", i / 8.0, 10 + (i & 7) * 11);
    end

    // sub-binary array, 3 % short of twice the next lower weight
    set_weights(1.94);
    for (int i = 0; i < 64; i++) begin
      x = -30.0 + i * 0.9375 + 0.001 * (i % 5);
      calibrate("sub-binary", x);
    end
    set_weights(2.0);

    // reset again during the synchroniser, the search and the hold
    for (int j = 0; j < 10; j++)
      calibrate($sformatf("reset after edge %0d", abort_edge(j)),
                -17.5 + 3.25 * j, 60, abort_edge(j));

    // clock stopped in the synchroniser, in each phase and just before done
    for (int j = 0; j < 8; j++)
      calibrate($sformatf("clock stopped after edge %0d", stop_edge(j)),
                11.25 - 2.5 * j, 50, 0, stop_edge(j), j % 2);

    checking = 1'b1;
    sequence_errors = 0;
    stray_changes = 0;
    pause_clock(1'b0, 50);
    pause_clock(1'b1, 50);
    check(stray_changes == 0 && done === 1'b1, "outputs hold after done with clk stopped");
    checking = 1'b0;

    #1 rst_n = 1'b0;
    clk_run = 1'b0;
    #1 check(sample() === RESET_OUTPUTS, "reset asserts with clk stopped");
    #500 check(sample() === RESET_OUTPUTS, "outputs hold in reset with clk stopped");

    check(schedule.errors() == 0,
          $sformatf("reference schedule of the logic bench, %0d errors", schedule.errors()));

    $display("checks: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
