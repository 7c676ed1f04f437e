`timescale 1ns / 1ps

// calibration of drawn untrimmed offsets, spread evenly across the trim
// span, with laktrim_cal searching through the model at a 10 MHz clock

module model_calibration #(
  parameter PARAM_FILE = "",
  parameter real VDD = 3.3,
  parameter real VDDD = 1.2,
  parameter int DRAWS = 2000,
  parameter int SEED = 11,
  parameter real STEP_NS = 1.0,
  parameter real LIMIT_MV = 0.5,
  parameter int EXPECTED_CYCLES = 51);

  localparam real VCM = 2.0;
  localparam int BINS = 50;
  localparam real BIN_MV = 0.02;

  `include "model_pins.svh"

  always #50 clk = ~clk;

  int histogram [0:BINS + 1];
  int cycle_counts [0:127];
  real span, offset, held_mv, worst_mv, sum, squares;
  int draw, cycles, bin, seed, failures, slow, index;

  initial begin
    pins_at_rest();
    rst_n = 1'b1;
    seed = SEED;
    for (index = 0; index < BINS + 2; index++)
      histogram[index] = 0;
    for (index = 0; index < 128; index++)
      cycle_counts[index] = 0;
    failures = 0;
    slow = 0;
    worst_mv = 0.0;
    sum = 0.0;
    squares = 0.0;

    // the parameter file is read in the model's own initial block
    #1;
    dut.step_ns = STEP_NS;
    span = dut.half_step / 2.0;
    for (index = 0; index < 6; index++)
      span = span + dut.bit_step[index] / 2.0;
    $display("span_mv = %.4f", 1e3 * span);
    #300;

    for (draw = 0; draw < DRAWS; draw++) begin
      offset = span * $dist_uniform(seed, -1000000, 1000000) / 1.0e6;
      dut.vos_untrimmed = offset;
      @(negedge clk) rst_n = 1'b0;
      @(negedge clk);
      @(negedge clk) rst_n = 1'b1;
      cycles = 0;
      while (done !== 1'b1 && cycles < 127) begin
        @(posedge clk);
        cycles = cycles + 1;
        #1;
      end
      #20;
      held_mv = 1e3 * dut.vin_eff;
      cycle_counts[cycles] = cycle_counts[cycles] + 1;
      if (cycles != EXPECTED_CYCLES)
        slow = slow + 1;
      if (held_mv > LIMIT_MV || held_mv < -LIMIT_MV) begin
        failures = failures + 1;
        $display("miss: draw %0d untrimmed %.4f mV code %0d held %.4f mV", draw,
                 1e3 * offset, dut.trim, held_mv);
      end
      if (held_mv > worst_mv || -held_mv > worst_mv)
        worst_mv = held_mv < 0.0 ? -held_mv : held_mv;
      sum = sum + held_mv;
      squares = squares + held_mv * held_mv;
      bin = $rtoi($floor(held_mv / BIN_MV + BINS / 2.0)) + 1;
      if (bin < 0)
        bin = 0;
      if (bin > BINS + 1)
        bin = BINS + 1;
      histogram[bin] = histogram[bin] + 1;
    end

    $display("draws = %0d", DRAWS);
    $display("held_mean_mv = %.5f", sum / DRAWS);
    $display("held_sigma_mv = %.5f", $sqrt(squares / DRAWS - (sum / DRAWS) * (sum / DRAWS)));
    $display("held_worst_mv = %.5f", worst_mv);
    $display("held_over_limit = %0d", failures);
    $display("cycles_not_%0d = %0d", EXPECTED_CYCLES, slow);
    for (index = 0; index < 128; index++)
      if (cycle_counts[index] > 0)
        $display("cycles %0d: %0d draws", index, cycle_counts[index]);
    $display("held offset histogram, %.2f mV bins:", BIN_MV);
    $display("  below %.2f mV: %0d", -BIN_MV * BINS / 2.0, histogram[0]);
    for (index = 1; index <= BINS; index++)
      if (histogram[index] > 0)
        $display("  %7.3f to %7.3f mV: %0d", BIN_MV * (index - 1 - BINS / 2.0),
                 BIN_MV * (index - BINS / 2.0), histogram[index]);
    $display("  above %.2f mV: %0d", BIN_MV * BINS / 2.0, histogram[BINS + 1]);
    $finish;
  end

endmodule
