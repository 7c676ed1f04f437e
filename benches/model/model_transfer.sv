`timescale 1ns / 1ps

// closed-loop offset of the model at every code, 100 ns a code, with the
// half step on e1 and the outputs fed back to the inputs as the transistors'
// transfer bench does

module model_transfer #(
  parameter PARAM_FILE = "",
  parameter real VDD = 3.3,
  parameter real VDDD = 1.2,
  parameter real STEP_NS = 0.05);

  localparam real VCM = 2.0;

  `include "model_pins.svh"

  // unity-gain loop, closed one model step behind
  always @(dut.stepped) begin
    inp = outn;
    inn = outp;
  end

  real offset_mv [0:63];
  real sum, step, mean, largest, smallest;
  int code, samples, index;

  initial begin
    pins_at_rest();
    rst_n = 1'b0;
    #1;
    dut.step_ns = STEP_NS;
    force dut.cal = 1'b0;
    force dut.amp_rst = 1'b0;
    force dut.half_on_e1 = 1'b1;

    for (code = 0; code < 64; code++) begin
      force dut.trim = code;
      #80;
      sum = 0.0;
      samples = 0;
      while (samples < 200) begin
        #0.1;
        sum = sum + (inp - inn);
        samples = samples + 1;
      end
      offset_mv[code] = 1e3 * sum / samples;
    end

    mean = (offset_mv[63] - offset_mv[0]) / 63.0;
    largest = -1e9;
    smallest = 1e9;
    for (index = 1; index < 64; index++) begin
      step = (offset_mv[index] - offset_mv[index - 1]) * (mean < 0.0 ? -1.0 : 1.0);
      if (step > largest)
        largest = step;
      if (step < smallest)
        smallest = step;
    end
    for (index = 0; index < 64; index++)
      $display("code %2d: %9.4f mV", index, offset_mv[index]);
    $display("span_low_mv = %.4f", offset_mv[0] < 0.0 ? -offset_mv[0] : offset_mv[0]);
    $display("span_high_mv = %.4f", offset_mv[63] < 0.0 ? -offset_mv[63] : offset_mv[63]);
    $display("step_mean_mv = %.5f", mean < 0.0 ? -mean : mean);
    $display("step_max_mv = %.5f", largest);
    $display("step_min_mv = %.5f", smallest);
    $finish;
  end

endmodule
