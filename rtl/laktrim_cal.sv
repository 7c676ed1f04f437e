`timescale 1ns / 1ps

module laktrim_cal #(parameter int N_AMP = 6) (
  input  logic clk, rst_n, decision,
  output logic cal, amp_rst, strobe,
  output logic [5:0] trim,
  output logic half_on_e1,
  output logic done);

  localparam int COUNT_WIDTH = $clog2(N_AMP + 1);

  typedef enum logic [2:0] {IDLE, RESET_AMP, INTEGRATE, FIRE, HOLD} state_t;

  state_t state;
  logic [1:0] release_sync;
  logic search_rst_n;
  logic [2:0] bit_index;
  logic [COUNT_WIDTH-1:0] count;

  // reset synchroniser, asserts at once and releases on the second edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign search_rst_n = release_sync[1];

  // edges here are rising clk edges after rst_n rises. Edges 1 and 2 release
  // the synchroniser and edge 3 starts the first amp_rst cycle. Each bit
  // takes N_AMP + 2 edges (amp_rst, N_AMP integrating, strobe), and the edge
  // that ends the bit-0 strobe raises done, edge 2 + 6 x (N_AMP + 2) + 1.
  // reset holds cal and amp_rst high, so the input switches park the
  // undriven inputs at vcm and the outputs stay shorted. With cal low in
  // reset the inputs floated down to 0.7 V and saturated the pair and the
  // trim bits until the search began.
  always_ff @(posedge clk or negedge search_rst_n)
    if (!search_rst_n) begin
      state <= IDLE;
      bit_index <= 3'd5;
      count <= '0;
      cal <= 1'b1;
      amp_rst <= 1'b1;
      strobe <= 1'b0;
      trim <= 6'b100000;
      half_on_e1 <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        // cal and amp_rst are still high from reset
        IDLE: state <= RESET_AMP;

        RESET_AMP: begin
          amp_rst <= 1'b0;
          count <= COUNT_WIDTH'(N_AMP - 1);
          state <= INTEGRATE;
        end

        INTEGRATE:
          if (count == '0) begin
            strobe <= 1'b1;
            state <= FIRE;
          end else begin
            count <= count - 1'b1;
          end

        // decision high means the trimmed offset is still positive
        FIRE: begin
          strobe <= 1'b0;
          trim[bit_index] <= ~decision;
          if (bit_index == 3'd0) begin
            cal <= 1'b0;
            half_on_e1 <= 1'b1;
            done <= 1'b1;
            state <= HOLD;
          end else begin
            trim[bit_index - 1'b1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
            amp_rst <= 1'b1;
            state <= RESET_AMP;
          end
        end

        default: state <= HOLD;
      endcase
    end

endmodule
