// Last 1:2 stage: stage B lines taken on both edges of ck100

module rx_deser (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  bde_i,
  input  logic [3:0]  bdo_i,
  input  logic [3:0]  bee_i,
  input  logic [3:0]  beo_i,
  output logic [15:0] fall_o,
  output logic [15:0] rise_o
);

  logic [15:0] lines;
  logic [15:0] fall_q;
  logic [15:0] fall_hold_q, rise_q;

  assign lines = {beo_i, bee_i, bdo_i, bde_i};

  // Falling-edge capture, half a cycle ahead of the rising edge that retimes it
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fall_q <= '0;
    end else begin
      fall_q <= lines;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fall_hold_q <= '0;
      rise_q      <= '0;
    end else begin
      fall_hold_q <= fall_q;
      rise_q      <= lines;
    end
  end

  assign fall_o = fall_hold_q;
  assign rise_o = rise_q;

endmodule
