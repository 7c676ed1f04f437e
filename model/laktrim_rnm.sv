`timescale 1ns / 1ps

// C_OUT is the whole capacitance of one output, the specification's 2 pF
// load included, because a real-valued pin carries no load
module laktrim_rnm #(
  parameter real GM = 8.4e-3,
  parameter real ROUT = 8.3e5,
  parameter real C_OUT = 11e-12,
  parameter real P2_HZ = 550e6,
  parameter real I_TAIL = 500e-6,
  parameter real SWING_LOW = 1.85,
  parameter real SWING_TOP = 0.55,
  parameter real CM_POLE_HZ = 20e6,
  parameter real RESET_OHM = 2e3,
  parameter real VOS_UNTRIMMED = 0.0,
  parameter real BIT_STEP0 = 0.26e-3,
  parameter real BIT_STEP1 = 0.51e-3,
  parameter real BIT_STEP2 = 1.01e-3,
  parameter real BIT_STEP3 = 1.99e-3,
  parameter real BIT_STEP4 = 3.92e-3,
  parameter real BIT_STEP5 = 7.72e-3,
  parameter real HALF_STEP = 0.13e-3,
  parameter real LATCH_OFFSET = 0.0,
  parameter real LATCH_NOISE = 0.3e-3,
  parameter int SEED = 1,
  parameter real STEP_NS = 0.05,
  parameter PARAM_FILE = ""
) (
  input real vdd, vddd, vss,
  input real inp, inn,
  output real outp, outn,
  input real vcm, iref,
  input logic clk, rst_n,
  output logic done,
  output logic trim0, trim1, trim2, trim3, trim4, trim5);

  localparam real PI = 3.141592653589793;

  // working values, from the parameters or the parameter file
  real gm, rout, c_out, p2_hz, i_tail, swing_low, swing_top, cm_pole_hz;
  real reset_ohm, vos_untrimmed, half_step, latch_offset, latch_noise;
  real bit_step [0:5];
  real step_ns;

  // state
  real i_cascode;
  real vod;
  real vcm_out;
  real vid, vin_eff, correction;

  logic cal, amp_rst, strobe, half_on_e1, decision;
  logic [5:0] trim;
  integer seed;

  laktrim_cal cal_logic (
    .clk(clk), .rst_n(rst_n), .decision(decision),
    .cal(cal), .amp_rst(amp_rst), .strobe(strobe),
    .trim(trim), .half_on_e1(half_on_e1), .done(done));

  assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;

  task automatic read_parameters(input string path);
    integer fd, count;
    reg [8*32-1:0] name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "laktrim_rnm: cannot open parameter file %0s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2)
        case (name)
          "gm": gm = value;
          "rout": rout = value;
          "c_out": c_out = value;
          "p2_hz": p2_hz = value;
          "i_tail": i_tail = value;
          "swing_low": swing_low = value;
          "swing_top": swing_top = value;
          "cm_pole_hz": cm_pole_hz = value;
          "reset_ohm": reset_ohm = value;
          "vos_untrimmed": vos_untrimmed = value;
          "bit_step0": bit_step[0] = value;
          "bit_step1": bit_step[1] = value;
          "bit_step2": bit_step[2] = value;
          "bit_step3": bit_step[3] = value;
          "bit_step4": bit_step[4] = value;
          "bit_step5": bit_step[5] = value;
          "half_step": half_step = value;
          "latch_offset": latch_offset = value;
          "latch_noise": latch_noise = value;
          "step_ns": step_ns = value;
          default: $fatal(1, "laktrim_rnm: unknown parameter %0s in %0s", name, path);
        endcase
      else if (count > 0)
        $fatal(1, "laktrim_rnm: unreadable line in %0s", path);
    end
    $fclose(fd);
  endtask

  initial begin
    gm = GM;
    rout = ROUT;
    c_out = C_OUT;
    p2_hz = P2_HZ;
    i_tail = I_TAIL;
    swing_low = SWING_LOW;
    swing_top = SWING_TOP;
    cm_pole_hz = CM_POLE_HZ;
    reset_ohm = RESET_OHM;
    vos_untrimmed = VOS_UNTRIMMED;
    bit_step[0] = BIT_STEP0;
    bit_step[1] = BIT_STEP1;
    bit_step[2] = BIT_STEP2;
    bit_step[3] = BIT_STEP3;
    bit_step[4] = BIT_STEP4;
    bit_step[5] = BIT_STEP5;
    half_step = HALF_STEP;
    latch_offset = LATCH_OFFSET;
    latch_noise = LATCH_NOISE;
    step_ns = STEP_NS;
    seed = SEED;
    if (PARAM_FILE != "")
      read_parameters(PARAM_FILE);

    i_cascode = 0.0;
    vod = 0.0;
    vcm_out = 0.0;
    decision = 1'b0;
  end

  // amplifier, integrated in fixed steps with each pole solved exactly
  // over the step
  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  task automatic advance(input real dt);
    real powered, drive, target, g_out, tau, half_room, top;
    powered = (vdd > 2.5 && iref > 10e-6) ? 1.0 : 0.0;

    // trim correction, referred to the input. A bit steps the offset by its
    // own measured weight, so the overlap at every carry is kept, and the
    // correction is zero at the centre of the span.
    correction = half_step * (0.5 - half_on_e1);
    for (int k = 0; k < 6; k++)
      correction = correction + bit_step[k] * (0.5 - trim[k]);

    // the input switches shunt both inputs to vcm during calibration
    vid = cal ? 0.0 : inp - inn;
    vin_eff = vid + vos_untrimmed - correction;

    // pair current, limited to the tail, through the cascode node pole
    drive = powered * clip(gm * vin_eff, -i_tail, i_tail);
    i_cascode = drive + (i_cascode - drive) * $exp(-2.0 * PI * p2_hz * dt);

    // differential output node; the reset switch across the outputs adds
    // 2 / R to each side's conductance
    g_out = 1.0 / rout + (amp_rst ? 2.0 / reset_ohm : 0.0);
    target = i_cascode / g_out;
    tau = c_out / g_out;
    vod = target + (vod - target) * $exp(-dt / tau);

    // common-mode loop, its own pole
    target = powered > 0.0 ? vcm : vss;
    vcm_out = target + (vcm_out - target) * $exp(-2.0 * PI * cm_pole_hz * dt);

    // output swing, the state held inside it so that nothing winds up
    top = vdd - swing_top;
    half_room = powered > 0.0 ? (vcm_out - swing_low < top - vcm_out ?
                                 vcm_out - swing_low : top - vcm_out) : 0.0;
    if (half_room < 0.0)
      half_room = 0.0;
    vod = clip(vod, -2.0 * half_room, 2.0 * half_room);
    outp = vcm_out + 0.5 * vod;
    outn = vcm_out - 0.5 * vod;
  endtask

  // a step that a testbench changes takes effect after the wait in hand
  event stepped;

  initial begin
    real dt;
    #0;
    forever begin
      dt = step_ns;
      #(dt);
      advance(dt * 1e-9);
      -> stepped;
    end
  end

  // StrongARM with its output SR latch. Devices are silent in a transient,
  // so the latch's noise is a gaussian draw a decision, its sigma an
  // estimate from .noise of the latch at the strobe.
  always @(posedge strobe) begin
    real noise;
    noise = latch_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    #0.2 decision = (outp - outn + latch_offset + noise) > 0.0;
  end

endmodule
