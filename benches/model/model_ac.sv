`timescale 1ns / 1ps

// open-loop response of laktrim_rnm to small sines with the logic held in
// reset and cal and amp_rst forced low, as the transistors' ac deck holds
// them, the input difference set to the null of the held code

module model_ac #(
  parameter PARAM_FILE = "",
  parameter real VDD = 3.3,
  parameter real VDDD = 1.2);

  localparam real PI = 3.141592653589793;
  localparam real VCM = 2.0;

  `include "model_pins.svh"

  real null_vid;
  real gain_re, gain_im;

  // one sine of frequency hz and amplitude volts, in 500 steps a cycle; the
  // input is set half a step ahead of the model's update and the sums are
  // taken half a step after it, so each pair of samples belongs to one step
  task automatic measure(input real hz, input real volts, input int settle,
                         input int cycles);
    real period_ns, step_ns, phase, in_re, in_im, out_re, out_im, scale;
    int steps;
    period_ns = 1.0e9 / hz;
    step_ns = period_ns / 500.0;

    dut.vod = 0.0;
    dut.i_cascode = 0.0;
    dut.step_ns = step_ns;
    in_re = 0.0;
    in_im = 0.0;
    out_re = 0.0;
    out_im = 0.0;
    steps = 0;
    @(dut.stepped);
    #(step_ns / 2.0);
    while (steps < 500 * (settle + cycles)) begin
      phase = 2.0 * PI * steps / 500.0;
      inp = VCM + 0.5 * (null_vid + volts * $cos(phase));
      inn = VCM - 0.5 * (null_vid + volts * $cos(phase));
      #(step_ns);
      if (steps >= 500 * settle) begin
        in_re = in_re + (dut.vid - null_vid) * $cos(phase);
        in_im = in_im - (dut.vid - null_vid) * $sin(phase);
        out_re = out_re + dut.vod * $cos(phase);
        out_im = out_im - dut.vod * $sin(phase);
      end
      steps = steps + 1;
    end
    scale = in_re * in_re + in_im * in_im;
    gain_re = (out_re * in_re + out_im * in_im) / scale;
    gain_im = (out_im * in_re - out_re * in_im) / scale;
  endtask

  function automatic real magnitude_db();
    return 10.0 * $log10(gain_re * gain_re + gain_im * gain_im);
  endfunction

  // small enough that neither the tail current nor the swing is reached
  function automatic real amplitude(input real hz);
    real volts;
    volts = 1.0e-3 * hz / 1.0e8;
    return volts < 1.0e-6 ? 1.0e-6 : (volts > 1.0e-3 ? 1.0e-3 : volts);
  endfunction

  real low_hz, high_hz, low_db, high_db, hz, db, phase_deg;
  int iteration;

  initial begin
    pins_at_rest();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    force dut.cal = 1'b0;
    force dut.amp_rst = 1'b0;
    #20;
    null_vid = dut.correction - dut.vos_untrimmed;
    #500;

    // DC gain at 1 kHz, as the transistors' deck reads it
    measure(1.0e3, amplitude(1.0e3), 3, 4);
    $display("model_dc_gain_db = %.4f", magnitude_db());

    // unity-gain frequency by secant on log magnitude against log frequency
    low_hz = 20e6;
    high_hz = 400e6;
    measure(low_hz, amplitude(low_hz), 3, 10);
    low_db = magnitude_db();
    measure(high_hz, amplitude(high_hz), 3, 10);
    high_db = magnitude_db();
    if (!(low_db > 0.0 && high_db < 0.0))
      $fatal(1, "model_ac: unity gain not between %g and %g Hz", low_hz, high_hz);
    hz = 0.0;
    for (iteration = 0; iteration < 12; iteration++) begin
      hz = $exp($ln(low_hz) + (0.0 - low_db) * ($ln(high_hz) - $ln(low_hz)) / (high_db - low_db));
      measure(hz, amplitude(hz), 3, 10);
      db = magnitude_db();
      if (db > 0.0) begin
        low_hz = hz;
        low_db = db;
      end else begin
        high_hz = hz;
        high_db = db;
      end
      if (db < 1e-4 && db > -1e-4)
        break;
    end
    if (!(db < 1e-3 && db > -1e-3))
      $fatal(1, "model_ac: unity gain search did not converge, %g dB at %g Hz", db, hz);
    phase_deg = 180.0 / PI * $atan2(gain_im, gain_re);
    if (phase_deg > 0.0)
      phase_deg = phase_deg - 360.0;
    $display("model_ugb_mhz = %.4f", hz / 1e6);
    $display("model_pm_deg = %.4f", 180.0 + phase_deg);
    $finish;
  end

endmodule
