// Offset trim of the four slicers with cal asserted
//
// With cal asserted every slicer sees only its own offset, so we count its ones over a few words
// and step its trim towards an even split. A slicer is done once its wanted direction reverses
// (the trip point has crossed zero) or the split is exactly even. A trim at its rail with the
// slicer still giving all ones or all zeros cannot be corrected and is reported as saturated.

module rx_offset_cal
  import rx_pkg::*;
(
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               start_i,
  input  logic               run_i,
  input  logic [7:0]         cal_words_i,
  input  logic [15:0]        data_i,
  input  logic [15:0]        error_i,
  input  logic               valid_i,
  output logic signed [5:0]  trim_de_o,
  output logic signed [5:0]  trim_do_o,
  output logic signed [5:0]  trim_ee_o,
  output logic signed [5:0]  trim_eo_o,
  output logic               done_o,
  output logic               saturated_o
);

  localparam int Slicers = 4;
  localparam logic signed [5:0] TrimMax = 6'sd31;

  typedef enum logic [1:0] {
    DirNone = 2'd0,
    DirUp   = 2'd1,
    DirDown = 2'd2
  } direction_e;

  logic signed [5:0] trim_d [Slicers];
  logic signed [5:0] trim_q [Slicers];
  direction_e        direction_d [Slicers];
  direction_e        direction_q [Slicers];
  logic [10:0]       ones_d [Slicers];
  logic [10:0]       ones_q [Slicers];
  logic [Slicers-1:0] done_d, done_q;
  logic [Slicers-1:0] saturated_d, saturated_q;
  logic [2:0]        blank_d, blank_q;
  logic [7:0]        words_d, words_q;

  logic [7:0]  samples [Slicers];
  logic [3:0]  word_ones [Slicers];
  logic [3:0]  word_ones_q [Slicers];
  logic        counted_q;
  logic        decide_d, decide_q;
  logic [10:0] count_total, count_half;
  logic        last_word;

  // Ones of each slicer in one word (DE, DO, EE, EO), registered before they are summed
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      samples[0][k] = data_i[2*k];
      samples[1][k] = data_i[2*k+1];
      samples[2][k] = error_i[2*k];
      samples[3][k] = error_i[2*k+1];
    end
    for (int s = 0; s < Slicers; s++) begin
      word_ones[s] = '0;
      for (int k = 0; k < 8; k++) begin
        word_ones[s] = word_ones[s] + {3'b000, samples[s][k]};
      end
    end
  end

  assign count_total = {cal_words_i, 3'b000};
  assign count_half  = {1'b0, cal_words_i, 2'b00};
  assign last_word   = ({1'b0, words_q} + 9'd1) >= {1'b0, cal_words_i};

  // Step and decision
  always_comb begin
    logic [10:0] ones;
    logic        want_up, want_down, at_rail, one_sided;

    ones        = '0;
    want_up     = 1'b0;
    want_down   = 1'b0;
    at_rail     = 1'b0;
    one_sided   = 1'b0;

    blank_d     = blank_q;
    words_d     = words_q;
    for (int s = 0; s < Slicers; s++) begin
      trim_d[s]      = trim_q[s];
      direction_d[s] = direction_q[s];
      ones_d[s]      = ones_q[s];
    end
    done_d      = done_q;
    saturated_d = saturated_q;
    decide_d    = 1'b0;

    if (start_i) begin
      blank_d     = '0;
      words_d     = '0;
      done_d      = '0;
      saturated_d = '0;
      for (int s = 0; s < Slicers; s++) begin
        trim_d[s]      = '0;
        direction_d[s] = DirNone;
        ones_d[s]      = '0;
      end
    end else if (decide_q) begin
      // Decision on the counts of the step just finished
      for (int s = 0; s < Slicers; s++) begin
        ones      = ones_q[s];
        want_up   = ones > count_half;
        want_down = ones < count_half;
        at_rail   = (want_up && trim_q[s] == TrimMax) || (want_down && trim_q[s] == -TrimMax);
        one_sided = (ones == count_total) || (ones == '0);

        if (!done_q[s]) begin
          if (!want_up && !want_down) begin
            done_d[s] = 1'b1;
          end else if ((want_up && direction_q[s] == DirDown) ||
                       (want_down && direction_q[s] == DirUp)) begin
            done_d[s] = 1'b1;
          end else if (at_rail) begin
            done_d[s]      = 1'b1;
            saturated_d[s] = one_sided;
          end else if (want_up) begin
            trim_d[s]      = trim_q[s] + 6'sd1;
            direction_d[s] = DirUp;
          end else begin
            trim_d[s]      = trim_q[s] - 6'sd1;
            direction_d[s] = DirDown;
          end
        end
        ones_d[s] = '0;
      end
      blank_d = '0;
      words_d = '0;
    end else if (run_i && counted_q) begin
      if (blank_q < 3'(SettleWords)) begin
        blank_d = blank_q + 3'd1;
      end else begin
        words_d = words_q + 8'd1;
        for (int s = 0; s < Slicers; s++) begin
          ones_d[s] = ones_q[s] + {7'd0, word_ones_q[s]};
        end
        decide_d = last_word;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int s = 0; s < Slicers; s++) begin
        trim_q[s]      <= '0;
        direction_q[s] <= DirNone;
        ones_q[s]      <= '0;
      end
      for (int s = 0; s < Slicers; s++) begin
        word_ones_q[s] <= '0;
      end
      counted_q   <= 1'b0;
      decide_q    <= 1'b0;
      done_q      <= '0;
      saturated_q <= '0;
      blank_q     <= '0;
      words_q     <= '0;
    end else begin
      for (int s = 0; s < Slicers; s++) begin
        trim_q[s]      <= trim_d[s];
        direction_q[s] <= direction_d[s];
        ones_q[s]      <= ones_d[s];
      end
      for (int s = 0; s < Slicers; s++) begin
        word_ones_q[s] <= word_ones[s];
      end
      counted_q   <= valid_i;
      decide_q    <= decide_d;
      done_q      <= done_d;
      saturated_q <= saturated_d;
      blank_q     <= blank_d;
      words_q     <= words_d;
    end
  end

  assign trim_de_o   = trim_q[0];
  assign trim_do_o   = trim_q[1];
  assign trim_ee_o   = trim_q[2];
  assign trim_eo_o   = trim_q[3];
  assign done_o      = &done_q;
  assign saturated_o = |saturated_q;

endmodule
