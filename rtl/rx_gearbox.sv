// 8:16 word assembly and bit slip

module rx_gearbox (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] fall_i,
  input  logic [15:0] rise_i,
  input  logic [3:0]  slip_i,
  output logic [15:0] data_o,
  output logic [15:0] error_o,
  output logic        valid_o,
  output logic [15:0] word_o,
  output logic        word_valid_o
);

  logic [15:0] data_d, error_d;
  logic [15:0] data_q, error_q, previous_q;
  logic [31:0] stream;
  logic [15:0] word_d, word_q;
  logic [2:0]  fill_q;
  logic        valid_q, word_valid_q;

  // Time order: the falling-edge bits lead, and within an edge bde[k] is bit 2k, bdo[k] bit 2k+1
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      data_d[2*k]       = fall_i[k];
      data_d[2*k+1]     = fall_i[4+k];
      data_d[8+2*k]     = rise_i[k];
      data_d[8+2*k+1]   = rise_i[4+k];
      error_d[2*k]      = fall_i[8+k];
      error_d[2*k+1]    = fall_i[12+k];
      error_d[8+2*k]    = rise_i[8+k];
      error_d[8+2*k+1]  = rise_i[12+k];
    end
  end

  // Bit slip on the output word only
  assign stream = {data_q, previous_q};
  assign word_d = stream[{1'b0, slip_i} +: 16];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q       <= '0;
      error_q      <= '0;
      previous_q   <= '0;
      word_q       <= '0;
      fill_q       <= '0;
      valid_q      <= 1'b0;
      word_valid_q <= 1'b0;
    end else begin
      data_q       <= data_d;
      error_q      <= error_d;
      previous_q   <= data_q;
      word_q       <= word_d;
      fill_q       <= (fill_q == 3'd4) ? fill_q : fill_q + 3'd1;
      valid_q      <= fill_q >= 3'd2;
      word_valid_q <= fill_q >= 3'd4;
    end
  end

  assign data_o       = data_q;
  assign error_o      = error_q;
  assign valid_o      = valid_q;
  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;

endmodule
