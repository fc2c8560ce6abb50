// Sign-sign LMS on taps 1 to 3 and dLev, for each phase
//
// The error slicer of each phase sits at +dLev, so only samples whose data decision is 1 give a
// usable error sign. Each such sample votes sign(error) * s(n-k) for tap k and sign(error) for
// dLev, and a code steps once its vote sum reaches the step setting. The loop has settled when no
// code has moved by more than the span over one window, and in short mode taps 2 and 3 stay at 0.

module rx_lms (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              clear_i,
  input  logic              restart_i,
  input  logic              run_i,
  input  logic              short_i,
  input  logic [7:0]        step_votes_i,
  input  logic [7:0]        window_i,
  input  logic [3:0]        span_i,
  input  logic [15:0]       data_i,
  input  logic [15:0]       error_i,
  input  logic              valid_i,
  output logic signed [5:0] tap1_e_o,
  output logic signed [5:0] tap1_o_o,
  output logic signed [4:0] tap2_e_o,
  output logic signed [4:0] tap2_o_o,
  output logic signed [4:0] tap3_e_o,
  output logic signed [4:0] tap3_o_o,
  output logic [6:0]        dlev_e_o,
  output logic [6:0]        dlev_o_o,
  output logic              settled_o,
  output logic              dlev_full_o
);

  localparam int Phases = 2;
  localparam int Codes  = 4;  // tap 1, tap 2, tap 3, dLev
  localparam int CodeDlev = 3;

  logic signed [7:0] code_d [Phases][Codes];
  logic signed [7:0] code_q [Phases][Codes];
  logic signed [7:0] snap_d [Phases][Codes];
  logic signed [7:0] snap_q [Phases][Codes];
  logic signed [9:0] acc_d  [Phases][Codes];
  logic signed [9:0] acc_q  [Phases][Codes];
  logic              up_d   [Phases][Codes];
  logic              up_q   [Phases][Codes];
  logic              down_d [Phases][Codes];
  logic              down_q [Phases][Codes];
  logic [2:0]        history_d, history_q;
  logic [7:0]        window_d, window_q;
  logic              settled_d, settled_q;
  logic              full_d, full_q;

  logic [18:0]       extended;
  logic signed [4:0] vote [Phases][Codes];
  logic signed [4:0] vote_q [Phases][Codes];
  logic              vote_valid_q;
  logic signed [7:0] code_max [Codes];
  logic signed [7:0] code_min [Codes];

  // Code ranges: taps 1 to 3 in sign and magnitude, dLev positive only
  assign code_max[0] = 8'sd31;
  assign code_max[1] = 8'sd15;
  assign code_max[2] = 8'sd15;
  assign code_max[3] = 8'sd127;
  assign code_min[0] = -8'sd31;
  assign code_min[1] = -8'sd15;
  assign code_min[2] = -8'sd15;
  assign code_min[3] = 8'sd0;

  // Data bits in time order with the last three bits of the previous word below bit 0
  assign extended = {data_i, history_q};

  // Votes of one word, registered before they are summed
  always_comb begin
    logic [3:0] qualified, agree;
    logic       sample, data_old;

    for (int p = 0; p < Phases; p++) begin
      qualified = '0;
      for (int m = 0; m < 8; m++) begin
        qualified = qualified + {3'b000, data_i[2*m+p]};
      end

      for (int c = 0; c < Codes; c++) begin
        agree = '0;
        for (int m = 0; m < 8; m++) begin
          sample = error_i[2*m+p];
          if (c == CodeDlev) begin
            data_old = 1'b1;
          end else begin
            data_old = extended[2*m+p+3-(c+1)];
          end
          agree = agree + {3'b000, data_i[2*m+p] & (sample ~^ data_old)};
        end
        vote[p][c] = $signed({agree, 1'b0}) - $signed({1'b0, qualified});
      end
    end
  end

  // Accumulate the votes and decide the steps. The steps are applied a cycle later so that the
  // vote adder and the code incrementers are not in series
  always_comb begin
    logic signed [9:0] sum;
    logic signed [9:0] threshold;
    logic signed [8:0] moved;
    logic              window_end, quiet;

    for (int p = 0; p < Phases; p++) begin
      for (int c = 0; c < Codes; c++) begin
        code_d[p][c] = code_q[p][c];
        snap_d[p][c] = snap_q[p][c];
        acc_d[p][c]  = acc_q[p][c];
        up_d[p][c]   = 1'b0;
        down_d[p][c] = 1'b0;
      end
    end
    history_d  = history_q;
    window_d   = window_q;
    settled_d  = 1'b0;
    full_d     = full_q;
    threshold  = $signed({2'b00, step_votes_i});
    sum        = '0;
    moved      = '0;
    quiet      = 1'b1;
    window_end = 1'b0;

    if (valid_i) begin
      history_d = data_i[15:13];
    end

    if (clear_i) begin
      for (int p = 0; p < Phases; p++) begin
        for (int c = 0; c < Codes; c++) begin
          code_d[p][c] = '0;
          snap_d[p][c] = '0;
          acc_d[p][c]  = '0;
        end
      end
      window_d = '0;
      full_d   = 1'b0;
    end else if (restart_i) begin
      for (int p = 0; p < Phases; p++) begin
        for (int c = 0; c < Codes; c++) begin
          snap_d[p][c] = code_q[p][c];
          acc_d[p][c]  = '0;
        end
      end
      window_d = '0;
      full_d   = 1'b0;
    end else begin
      // Steps decided in the previous cycle
      for (int p = 0; p < Phases; p++) begin
        for (int c = 0; c < Codes; c++) begin
          if (short_i && (c == 1 || c == 2)) begin
            code_d[p][c] = '0;
          end else if (up_q[p][c]) begin
            if (code_q[p][c] < code_max[c]) begin
              code_d[p][c] = code_q[p][c] + 8'sd1;
            end else if (c == CodeDlev) begin
              full_d = 1'b1;
            end
          end else if (down_q[p][c] && code_q[p][c] > code_min[c]) begin
            code_d[p][c] = code_q[p][c] - 8'sd1;
          end
        end
      end

      if (run_i && vote_valid_q) begin
        for (int p = 0; p < Phases; p++) begin
          for (int c = 0; c < Codes; c++) begin
            sum = acc_q[p][c] + 10'(vote_q[p][c]);
            if (short_i && (c == 1 || c == 2)) begin
              acc_d[p][c] = '0;
            end else if (sum >= threshold) begin
              acc_d[p][c] = '0;
              up_d[p][c]  = 1'b1;
            end else if (sum <= -threshold) begin
              acc_d[p][c]  = '0;
              down_d[p][c] = 1'b1;
            end else begin
              acc_d[p][c] = sum;
            end
          end
        end

        // Settling window
        window_end = ({1'b0, window_q} + 9'd1) >= {1'b0, window_i};
        if (window_end) begin
          for (int p = 0; p < Phases; p++) begin
            for (int c = 0; c < Codes; c++) begin
              moved = 9'(code_q[p][c]) - 9'(snap_q[p][c]);
              if (moved > $signed({5'd0, span_i}) || moved < -$signed({5'd0, span_i})) begin
                quiet = 1'b0;
              end
              snap_d[p][c] = code_q[p][c];
            end
          end
          settled_d = quiet;
          window_d  = '0;
        end else begin
          window_d = window_q + 8'd1;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int p = 0; p < Phases; p++) begin
        for (int c = 0; c < Codes; c++) begin
          code_q[p][c] <= '0;
          snap_q[p][c] <= '0;
          acc_q[p][c]  <= '0;
          up_q[p][c]   <= 1'b0;
          down_q[p][c] <= 1'b0;
        end
      end
      for (int p = 0; p < Phases; p++) begin
        for (int c = 0; c < Codes; c++) begin
          vote_q[p][c] <= '0;
        end
      end
      vote_valid_q <= 1'b0;
      history_q <= '0;
      window_q  <= '0;
      settled_q <= 1'b0;
      full_q    <= 1'b0;
    end else begin
      for (int p = 0; p < Phases; p++) begin
        for (int c = 0; c < Codes; c++) begin
          code_q[p][c] <= code_d[p][c];
          snap_q[p][c] <= snap_d[p][c];
          acc_q[p][c]  <= acc_d[p][c];
          up_q[p][c]   <= up_d[p][c];
          down_q[p][c] <= down_d[p][c];
        end
      end
      for (int p = 0; p < Phases; p++) begin
        for (int c = 0; c < Codes; c++) begin
          vote_q[p][c] <= vote[p][c];
        end
      end
      vote_valid_q <= valid_i;
      history_q <= history_d;
      window_q  <= window_d;
      settled_q <= settled_d;
      full_q    <= full_d;
    end
  end

  assign tap1_e_o    = 6'(code_q[0][0]);
  assign tap1_o_o    = 6'(code_q[1][0]);
  assign tap2_e_o    = 5'(code_q[0][1]);
  assign tap2_o_o    = 5'(code_q[1][1]);
  assign tap3_e_o    = 5'(code_q[0][2]);
  assign tap3_o_o    = 5'(code_q[1][2]);
  assign dlev_e_o    = 7'(code_q[0][CodeDlev]);
  assign dlev_o_o    = 7'(code_q[1][CodeDlev]);
  assign settled_o   = settled_q;
  assign dlev_full_o = full_q;

endmodule
