// the macro's pins around laktrim_rnm, included by each of the model's
// testbenches, which set PARAM_FILE, VDD, VDDD and VCM

real vdd, vddd, vss, inp, inn, vcm, iref;
real outp, outn;
logic clk, rst_n, done;
logic trim0, trim1, trim2, trim3, trim4, trim5;

laktrim_rnm #(.PARAM_FILE(PARAM_FILE)) dut (.*);

// supplies up, iref in, both inputs at vcm and the clock low
task automatic pins_at_rest();
  vdd = VDD;
  vddd = VDDD;
  vss = 0.0;
  vcm = VCM;
  iref = 20e-6;
  inp = VCM;
  inn = VCM;
  clk = 1'b0;
endtask
