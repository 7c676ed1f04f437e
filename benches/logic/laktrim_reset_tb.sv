`timescale 1ns / 1ps

module laktrim_reset_tb #(parameter int N_AMP = 6);

  localparam int DONE_EDGE = 3 + 6 * (N_AMP + 2);
  localparam int OUTPUT_BITS = 11;

  logic clk = 1'b0;
  logic rst_n;
  logic decision;
  logic cal, amp_rst, strobe, half_on_e1, done;
  logic [5:0] trim;

  laktrim_cal #(.N_AMP(N_AMP)) dut (.*);

  string names [OUTPUT_BITS] = '{"cal", "amp_rst", "strobe", "trim[5]", "trim[4]",
                                 "trim[3]", "trim[2]", "trim[1]", "trim[0]",
                                 "half_on_e1", "done"};
  bit unknown [OUTPUT_BITS];
  int samples = 0;
  string phase = "power-up";

  // clock, 10 MHz, held low while clk_run is low
  bit clk_run = 1'b0;

  initial forever begin
    #50;
    if (clk_run || clk)
      clk = ~clk;
  end

  // The decision is unknown except while the strobe is high, so that an
  // output fed from it at any other time shows up as unknown too.
  int decision_seed = 11;

  always @(strobe)
    if (strobe === 1'b1) begin
      #5 decision = $random(decision_seed);
    end else begin
      decision = 1'bx;
    end

  // every output bit, at every sample
  bit checking = 1'b0;

  task automatic sample_outputs();
    logic [OUTPUT_BITS-1:0] value;
    logic level;
    value = {cal, amp_rst, strobe, trim, half_on_e1, done};
    samples++;
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      level = value[OUTPUT_BITS - 1 - k];
      if (level !== 1'b0 && level !== 1'b1 && !unknown[k]) begin
        unknown[k] = 1'b1;
        $display("unknown %s = %b at %0.1f ns, %s, N_AMP = %0d", names[k], level,
                 $realtime, phase, N_AMP);
      end
    end
  endtask

  always @(clk or rst_n)
    if (checking) begin
      #1 sample_outputs();
    end

  initial forever begin
    #25;
    if (checking)
      sample_outputs();
  end

  // release, then every edge through the search and past done
  task automatic release_and_run(input string name, input int release_delay);
    phase = name;
    #(release_delay) rst_n = 1'b1;
    clk_run = 1'b1;
    repeat (DONE_EDGE + 10) @(posedge clk);
    #1;
    if (done !== 1'b1)
      $display("error: done not high %0d edges after release, %s, N_AMP = %0d",
               DONE_EDGE + 10, name, N_AMP);
  endtask

  initial begin
    int unknown_outputs;
    decision = 1'bx;

    // rst_n from unknown to low before any clock edge, then held with the
    // clock stopped
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    checking = 1'b1;
    #2000;
    release_and_run("release after reset with no clock", 37);

    // reset with the clock running, 3 us as at power-up
    phase = "reset with the clock running";
    @(negedge clk) #20 rst_n = 1'b0;
    #3000;
    release_and_run("release after reset with the clock running", 61);

    // reset in the middle of a search, at each phase of a bit
    for (int edge_index = 1; edge_index <= 3 + 2 * (N_AMP + 2); edge_index++) begin
      phase = $sformatf("reset after edge %0d", edge_index);
      @(posedge clk) #30 rst_n = 1'b0;
      repeat (3) @(posedge clk);
      #40 rst_n = 1'b1;
      repeat (edge_index) @(posedge clk);
    end
    @(posedge clk) #30 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    release_and_run("release after the last mid-search reset", 45);

    checking = 1'b0;
    unknown_outputs = 0;
    for (int k = 0; k < OUTPUT_BITS; k++)
      unknown_outputs += unknown[k];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
