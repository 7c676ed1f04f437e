`timescale 1ns / 1ps

module laktrim_logic_tb;

  localparam int N_AMP = 6;
  localparam int DONE_EDGE = 3 + 6 * (N_AMP + 2);
  localparam int MAX_EDGES = 4 * DONE_EDGE;

  // a decision is judged only where the trial residual is larger than this,
  // together with the latch's offset and six sigma of its noise over the
  // smallest integration gain that the design allows (200)
  localparam real MARGIN = 5e-6;
  localparam real MIN_GAIN = 200.0;

  real vdd = 3.3, vddd = 1.2, vss = 0.0, vcm = 2.0, iref = 20e-6;
  real inp = 2.0, inn = 2.0;
  real outp, outn;
  logic clk = 1'b0;
  logic rst_n;
  logic done;
  logic trim0, trim1, trim2, trim3, trim4, trim5;
  wire [5:0] trim = {trim5, trim4, trim3, trim2, trim1, trim0};

  // The model's step is widened from 0.05 ns to 0.5 ns to keep the bench
  // short. Each pole is solved exactly over a step, and the latch reads the
  // outputs 0.2 ns after the strobe, so no decision moves.
  laktrim_rnm #(.STEP_NS(0.5)) dut (.*);

  // cal, amp_rst, strobe, half_on_e1 and decision are not macro ports
  laktrim_schedule #(.N_AMP(N_AMP)) schedule (
    .clk(clk), .rst_n(rst_n), .decision(dut.decision),
    .cal(dut.cal), .amp_rst(dut.amp_rst), .strobe(dut.strobe),
    .trim(trim), .half_on_e1(dut.half_on_e1), .done(done));

  // clock, 10 MHz, frozen in its present state while clk_run is low
  bit clk_run = 1'b1;

  initial forever begin
    #50;
    if (clk_run)
      clk = ~clk;
  end

  // the model's residual at a code, restated from its parameters
  function automatic real residual(logic [5:0] code, logic half, real offset);
    real r = offset - dut.half_step * (0.5 - half);
    for (int k = 0; k < 6; k++)
      r -= dut.bit_step[k] * (0.5 - code[k]);
    return r;
  endfunction

  function automatic real margin();
    return MARGIN + (($abs(dut.latch_offset) + 6.0 * dut.latch_noise) / MIN_GAIN);
  endfunction

  // decisions as they are taken
  int strobes = 0;
  logic observed [6];
  int decision_errors = 0;
  int correction_errors = 0;

  always @(negedge rst_n)
    strobes = 0;

  always @(posedge dut.strobe) begin
    real r;
    int bit_index;
    #1;
    r = residual(trim, dut.half_on_e1, dut.vos_untrimmed);
    if ($abs(dut.vin_eff - r) > 1e-9)
      correction_errors++;
    bit_index = 5 - strobes;
    if (bit_index >= 0) begin
      observed[bit_index] = dut.decision;
      if ($abs(r) > margin() && dut.decision !== (r > 0.0))
        decision_errors++;
    end
    strobes++;
  end

  // reference search; a trial inside the margin takes the decision seen
  function automatic logic [5:0] reference_code(real offset);
    logic [5:0] code = 6'b000000;
    logic [5:0] trial;
    real r;
    for (int k = 5; k >= 0; k--) begin
      trial = code | (6'b1 << k);
      r = residual(trial, 1'b0, offset);
      if ($abs(r) > margin() ? r <= 0.0 : observed[k] === 1'b0)
        code = trial;
    end
    return code;
  endfunction

  function automatic logic [5:0] ideal_code(real offset);
    logic [5:0] code = 6'b000000;
    for (int k = 5; k >= 0; k--)
      if (residual(code | (6'b1 << k), 1'b0, offset) <= 0.0)
        code = code | (6'b1 << k);
    return code;
  endfunction

  // Middle of the offsets that the search takes to a code. The overlap
  // leaves some codes only a narrow range next to a carry (about 30 uV below
  // code 32), so the offset that nulls a code is not always one that finds it.
  function automatic real aim_at(logic [5:0] code);
    real centre = -residual(code, 1'b1, 0.0);
    real low = 1.0, high = -1.0;
    for (int i = -600; i <= 600; i++)
      if (ideal_code(centre + i * 1e-6) == code) begin
        if (centre + i * 1e-6 < low)
          low = centre + i * 1e-6;
        high = centre + i * 1e-6;
      end
    return high >= low ? 0.5 * (low + high) : centre;
  endfunction

  function automatic real held_bound();
    real h = dut.half_step;
    real rest = dut.bit_step[0] - dut.half_step;
    return (h > rest ? h : rest) + margin();
  endfunction

  task automatic pause_clock(input bit level, input int cycles);
    if (clk !== level)
      @(clk);
    clk_run = 1'b0;
    #(cycles * 100);
    clk_run = 1'b1;
  endtask

  int cases = 0;
  int failed_cases = 0;

  // One calibration from reset. Reset may be asserted again after
  // abort_edge edges, and the clock may stop for stop_cycles after stop_edge.
  task automatic calibrate(input string name, input real offset,
                           input int release_delay = 40, input int abort_edge = 0,
                           input int stop_edge = 0, input bit stop_high = 1'b0,
                           input int stop_cycles = 20, input int after_done = 5,
                           input bit frozen_reset = 1'b0, input int target_code = -1);
    int edges;
    real held;
    logic [5:0] expected_code;
    string failure = "";

    @(posedge clk);
    if (frozen_reset)
      clk_run = 1'b0;
    #30 rst_n = 1'b0;
    dut.vos_untrimmed = offset;
    schedule.clear();
    decision_errors = 0;
    correction_errors = 0;
    if (frozen_reset) begin
      #(10 * release_delay) rst_n = 1'b1;
      #(10 * release_delay) clk_run = 1'b1;
    end else begin
      repeat (2) @(posedge clk);
      #(release_delay) rst_n = 1'b1;
    end

    if (abort_edge > 0) begin
      repeat (abort_edge) @(posedge clk);
      #30 rst_n = 1'b0;
      repeat (3) @(posedge clk);
      #(release_delay) rst_n = 1'b1;
    end

    edges = 0;
    while (edges < MAX_EDGES && done !== 1'b1) begin
      @(posedge clk);
      edges++;
      #1;
      if (edges == stop_edge && done !== 1'b1)
        pause_clock(stop_high, stop_cycles);
    end
    repeat (after_done) @(posedge clk);
    #1;

    expected_code = reference_code(offset);
    held = dut.vin_eff;
    if (schedule.checked_cycles < DONE_EDGE + after_done)
      failure = {failure, $sformatf(" only %0d cycles compared;", schedule.checked_cycles)};
    if (edges != DONE_EDGE)
      failure = {failure, $sformatf(" done after %0d edges, expected %0d;", edges, DONE_EDGE)};
    if (schedule.errors() > 0)
      failure = {failure, $sformatf(" %0d cycles off the schedule, %0d at reset, %0d stray changes;",
                                    schedule.wrong_cycles, schedule.wrong_resets,
                                    schedule.stray_changes)};
    if (strobes != 6)
      failure = {failure, $sformatf(" %0d strobes;", strobes)};
    if (decision_errors > 0)
      failure = {failure, $sformatf(" %0d decisions against the residual's sign;", decision_errors)};
    if (correction_errors > 0)
      failure = {failure, $sformatf(" model correction differs from its parameters at %0d strobes;",
                                    correction_errors)};
    if (trim !== expected_code)
      failure = {failure, $sformatf(" code %0d, expected %0d;", trim, expected_code)};
    if (target_code >= 0 && expected_code != target_code)
      failure = {failure, $sformatf(" reference code %0d, not the code %0d aimed at;",
                                    expected_code, target_code)};
    if (residual(6'd0, 1'b0, offset) <= 0.0 && residual(6'd63, 1'b0, offset) > -dut.bit_step[0]
        && $abs(held) > held_bound())
      failure = {failure, $sformatf(" held residual %0.4f mV;", held * 1e3)};

    cases++;
    if (failure == "") begin
      $display("ok %s", name);
    end else begin
      $display("FAIL %s:%s offset %0.4f mV", name, failure, offset * 1e3);
      failed_cases++;
    end
  endtask

  function automatic string millivolts(real offset);
    return $sformatf("%s%0.3fmV", offset < 0.0 ? "-" : "+", $abs(offset) * 1e3);
  endfunction

  // edges at which a case resets again or stops the clock
  function automatic int abort_edge(int j);
    if (j < 3 + N_AMP + 2)
      return j + 1;
    case (j - (3 + N_AMP + 2))
      0: return 12 + 2 * N_AMP;
      1: return 2 + 4 * (N_AMP + 2);
      2: return DONE_EDGE - 1;
      3: return DONE_EDGE;
      default: return DONE_EDGE + 10;
    endcase
  endfunction

  function automatic int stop_edge(int j);
    case (j)
      0, 1, 2, 3: return j + 1;
      4: return 2 + N_AMP;
      5: return 3 + N_AMP;
      6: return 4 + N_AMP;
      7: return 5 + N_AMP;
      default: return DONE_EDGE - 1;
    endcase
  endfunction

  // outputs held with the clock stopped after done, high and low
  task automatic hold_after_done(input string name);
    string failure = "";
    schedule.clear();
    pause_clock(1'b0, 50);
    pause_clock(1'b1, 50);
    repeat (3) @(posedge clk);
    #1;
    if (schedule.checked_cycles < 3)
      failure = {failure, $sformatf(" only %0d cycles compared;", schedule.checked_cycles)};
    if (schedule.errors() > 0)
      failure = {failure, $sformatf(" %0d cycles off the schedule, %0d stray changes;",
                                    schedule.wrong_cycles, schedule.stray_changes)};
    if (done !== 1'b1)
      failure = {failure, " done fell;"};
    cases++;
    if (failure == "") begin
      $display("ok %s", name);
    end else begin
      $display("FAIL %s:%s", name, failure);
      failed_cases++;
    end
  endtask

  real far_offsets [6] = '{-1.0, -0.1, -0.02, 0.02, 0.1, 1.0};

  initial begin
    logic [5:0] code;

    // power-up with the clock running
    rst_n = 1'b0;
    schedule.enable = 1'b1;
    #1000;

    // every code held, each search starting from a different held code
    for (int k = 0; k < 64; k++) begin
      code = 6'((k * 37 + 11) % 64);
      calibrate($sformatf("code_%0d", code), aim_at(code), 10 + (k % 8) * 11,
                0, 0, 1'b0, 20, 5, 1'b0, code);
    end

    // the offset that nulls code 31 finds code 32, which also holds it
    // within half a step
    calibrate("carry_31_32", -residual(6'd31, 1'b1, 0.0));

    // offsets across the span and past both ends
    for (int i = -171; i <= 171; i++)
      calibrate($sformatf("offset_%s", millivolts(i * 0.07e-3)), i * 0.07e-3, 10 + (i & 7) * 11);
    foreach (far_offsets[i])
      calibrate($sformatf("offset_%s", millivolts(far_offsets[i])), far_offsets[i]);

    // a trial exactly at zero, decided by the latch's noise
    for (int k = 0; k < 16; k++) begin
      code = 6'(k * 4 + 1);
      calibrate($sformatf("threshold_code_%0d", code), -residual(code, 1'b0, 0.0));
    end

    // reset asserted again during the synchroniser, the search and the hold
    for (int j = 0; j < 3 + N_AMP + 2 + 5; j++)
      calibrate($sformatf("reset_after_edge_%0d", abort_edge(j)), -7.3e-3 + 1.1e-3 * j,
                60, abort_edge(j));
    calibrate("reset_with_clock_stopped", 3.3e-3, 40, 0, 0, 1'b0, 20, 5, 1'b1);

    // clock stopped and restarted, high and low
    for (int j = 0; j < 9; j++) begin
      calibrate($sformatf("clock_stopped_low_after_edge_%0d", stop_edge(j)),
                5.9e-3 - 1.3e-3 * j, 50, 0, stop_edge(j), 1'b0);
      calibrate($sformatf("clock_stopped_high_after_edge_%0d", stop_edge(j)),
                6.2e-3 - 1.3e-3 * j, 50, 0, stop_edge(j), 1'b1);
    end
    calibrate("clock_stopped_long_in_integration", 0.4e-3, 50, 0, 6, 1'b0, 300);
    calibrate("clock_free_running_after_done", -2.2e-3, 50, 0, 0, 1'b0, 20, 200);
    hold_after_done("clock_stopped_after_done");

    $display("cases = %0d, failed = %0d", cases, failed_cases);
    $finish;
  end

endmodule
