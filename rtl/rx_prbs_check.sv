// Self-synchronising PRBS7 and PRBS31 checker on the output word
//
// Every received bit is predicted from the received bits 6 and 7 (PRBS7, x^7+x^6+1) or 28 and
// 31 (PRBS31, x^31+x^28+1) before it, so the checker needs no seed and is in step after two
// words. One line error gives three mismatches (at the bit and where it feeds the two later
// predictions), and the count holds at its top value. A stream stuck at zero satisfies both
// recurrences, so a run of identical bits that the pattern can't hold (8 for PRBS7, 32 for
// PRBS31) sets the sticky sync_lost_o and drives the count to its top value.

module rx_prbs_check (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic        word_valid_i,
  input  logic        prbs31_i,
  input  logic        count_i,
  input  logic        clear_i,
  output logic [15:0] errors_o,
  output logic        sync_lost_o
);

  // Longest runs are 7 ones and 6 zeros in PRBS7, 31 ones and 30 zeros in PRBS31
  localparam int unsigned Run7Limit  = 8;
  localparam int unsigned Run31Limit = 32;

  logic [30:0] history_d, history_q;
  logic [46:0] extended;
  logic [15:0] mismatch;
  logic [4:0]  word_errors, word_errors_q;
  logic        long_run, long_run_q;
  logic        add_q;
  logic [1:0]  fill_d, fill_q;
  logic [16:0] sum;
  logic [15:0] errors_d, errors_q;
  logic        sync_lost_d, sync_lost_q;

  // Bit at time i of the word is extended[31+i], with older bits below
  assign extended = {word_i, history_q};

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      if (prbs31_i) begin
        mismatch[i] = extended[31+i] ^ extended[31+i-28] ^ extended[31+i-31];
      end else begin
        mismatch[i] = extended[31+i] ^ extended[31+i-6] ^ extended[31+i-7];
      end
    end
    word_errors = '0;
    for (int i = 0; i < 16; i++) begin
      word_errors = word_errors + {4'd0, mismatch[i]};
    end
  end

  // Runs ending in this word
  // The history holds 31 bits, so every 32-bit window that ends in the word is in view and runs
  // across word boundaries are seen without a run counter.
  always_comb begin
    long_run = 1'b0;
    for (int i = 0; i < 16; i++) begin
      if (prbs31_i) begin
        long_run = long_run | (&extended[32+i-Run31Limit +: Run31Limit])
                            | ~(|extended[32+i-Run31Limit +: Run31Limit]);
      end else begin
        long_run = long_run | (&extended[32+i-Run7Limit +: Run7Limit])
                            | ~(|extended[32+i-Run7Limit +: Run7Limit]);
      end
    end
  end

  assign sum = {1'b0, errors_q} + {12'd0, word_errors_q};

  always_comb begin
    history_d   = history_q;
    fill_d      = fill_q;
    errors_d    = errors_q;
    sync_lost_d = sync_lost_q;

    if (word_valid_i) begin
      history_d = extended[46:16];
      fill_d    = (fill_q == 2'd2) ? fill_q : fill_q + 2'd1;
    end

    // The mismatches of a word are added a cycle later
    if (clear_i) begin
      errors_d    = '0;
      sync_lost_d = 1'b0;
    end else if (add_q) begin
      if (long_run_q) begin
        errors_d    = '1;
        sync_lost_d = 1'b1;
      end else begin
        errors_d = sum[16] ? 16'hFFFF : sum[15:0];
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q     <= '0;
      fill_q        <= '0;
      word_errors_q <= '0;
      long_run_q    <= 1'b0;
      add_q         <= 1'b0;
      errors_q      <= '0;
      sync_lost_q   <= 1'b0;
    end else begin
      history_q     <= history_d;
      fill_q        <= fill_d;
      word_errors_q <= word_errors;
      long_run_q    <= long_run;
      add_q         <= word_valid_i && count_i && fill_q == 2'd2;
      errors_q      <= errors_d;
      sync_lost_q   <= sync_lost_d;
    end
  end

  assign errors_o    = errors_q;
  assign sync_lost_o = sync_lost_q;

endmodule
