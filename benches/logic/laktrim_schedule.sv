`timescale 1ns / 1ps

module laktrim_schedule #(parameter int N_AMP = 6) (
  input logic clk, rst_n, decision,
  input logic cal, amp_rst, strobe,
  input logic [5:0] trim,
  input logic half_on_e1, done);

  localparam int BIT_EDGES = N_AMP + 2;
  localparam int DONE_EDGE = 3 + 6 * BIT_EDGES;

  typedef struct packed {
    logic cal, amp_rst, strobe;
    logic [5:0] trim;
    logic half_on_e1, done;
  } outputs_t;

  localparam outputs_t RESET_OUTPUTS = {3'b110, 6'b100000, 2'b00};

  bit enable = 1'b0;
  int edge_index = 0;
  logic [5:0] code = 6'b000000;
  int checked_cycles = 0;
  int wrong_cycles = 0;
  int wrong_resets = 0;
  int stray_changes = 0;
  int reported = 0;
  realtime last_event = 0.0;

  function automatic outputs_t observed();
    return {cal, amp_rst, strobe, trim, half_on_e1, done};
  endfunction

  // Edges count from the release of rst_n. Edges 1 and 2 pass the
  // synchroniser, edge 3 starts the first amp_rst cycle (cal and amp_rst are
  // high from reset), and each bit then takes N_AMP + 2 edges.
  function automatic outputs_t expected(int edges, logic [5:0] decided);
    outputs_t e = RESET_OUTPUTS;
    int step, bit_index, phase;
    if (edges >= DONE_EDGE) begin
      e.cal = 1'b0;
      e.amp_rst = 1'b0;
      e.trim = decided;
      e.half_on_e1 = 1'b1;
      e.done = 1'b1;
    end else if (edges >= 3) begin
      step = edges - 3;
      bit_index = 5 - step / BIT_EDGES;
      phase = step % BIT_EDGES;
      e.cal = 1'b1;
      e.amp_rst = phase == 0;
      e.strobe = phase == BIT_EDGES - 1;
      e.trim = (decided & (6'b111111 << (bit_index + 1))) | (6'b1 << bit_index);
    end
    return e;
  endfunction

  function automatic int errors();
    return wrong_cycles + wrong_resets + stray_changes;
  endfunction

  function automatic void clear();
    checked_cycles = 0;
    wrong_cycles = 0;
    wrong_resets = 0;
    stray_changes = 0;
    reported = 0;
  endfunction

  function automatic void report(string text);
    if (reported < 5)
      $display("  %s", text);
    reported++;
  endfunction

  // The expected code is built from the decisions seen at the edges that end
  // a strobe, never from the logic's state. The decision is read before the
  // logic's own update at the edge, so it is the value that the logic samples.
  always @(posedge clk or negedge rst_n) begin
    last_event = $realtime;
    if (rst_n !== 1'b1) begin
      edge_index = 0;
      code = 6'b000000;
    end else begin
      edge_index++;
      if (edge_index > 3 && edge_index <= DONE_EDGE && (edge_index - 3) % BIT_EDGES == 0)
        code[6 - (edge_index - 3) / BIT_EDGES] = ~decision;
    end
  end

  always @(posedge clk)
    if (enable && rst_n === 1'b1) begin
      #1;
      checked_cycles++;
      if (observed() !== expected(edge_index, code)) begin
        report($sformatf("edge %0d at %0t: outputs %b, expected %b", edge_index,
                         $realtime, observed(), expected(edge_index, code)));
        wrong_cycles++;
      end
    end

  always @(negedge rst_n)
    if (enable) begin
      #1;
      if (observed() !== RESET_OUTPUTS) begin
        report($sformatf("reset at %0t: outputs %b", $realtime, observed()));
        wrong_resets++;
      end
    end

  // outputs may move only at a rising clk edge or when reset asserts
  always @(cal or amp_rst or strobe or trim or half_on_e1 or done)
    if (enable && $realtime != last_event) begin
      report($sformatf("output change at %0t away from any edge", $realtime));
      stray_changes++;
    end

endmodule
