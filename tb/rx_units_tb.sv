// Directed tests of the PRBS checker and the word path of rx_ctrl

`timescale 1ns / 1ps

module rx_units_tb;

  int checks = 0;
  int failures = 0;

  task automatic expect_equal(string what, longint got, longint want);
    checks++;
    if (got != want) begin
      failures++;
      $display("  miss: %s: got %0d, want %0d", what, got, want);
    end
  endtask

  // Reference bit streams, with the recurrences of x^7+x^6+1 and x^31+x^28+1
  localparam int StreamBits = 1 << 16;
  logic prbs7_bits [StreamBits];
  logic prbs31_bits [StreamBits];

  initial begin
    logic [6:0]  state7;
    logic [30:0] state31;
    logic        feedback;
    state7  = '1;
    state31 = '1;
    for (int n = 0; n < StreamBits; n++) begin
      feedback       = state7[6] ^ state7[5];
      state7         = {state7[5:0], feedback};
      prbs7_bits[n]  = feedback;
      feedback       = state31[30] ^ state31[27];
      state31        = {state31[29:0], feedback};
      prbs31_bits[n] = feedback;
    end
  end

  logic clk = 1'b0;
  always #5 clk = ~clk;

  // PRBS checker alone
  logic        rst_n = 1'b0;
  logic [15:0] check_word = '0;
  logic        check_valid = 1'b0, prbs31 = 1'b0, count = 1'b0, clear = 1'b0;
  logic [15:0] errors;

  rx_prbs_check u_check (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .word_i       (check_word),
    .word_valid_i (check_valid),
    .prbs31_i     (prbs31),
    .count_i      (count),
    .clear_i      (clear),
    .errors_o     (errors)
  );

  // Words of a stream from bit first, with the bits at offsets flips inverted
  task automatic feed(bit use31, int first, int words, int flips[$]);
    logic [15:0] value;
    int          n;
    for (int w = 0; w < words; w++) begin
      for (int i = 0; i < 16; i++) begin
        n = first + 16 * w + i;
        value[i] = use31 ? prbs31_bits[n] : prbs7_bits[n];
        foreach (flips[f]) if (flips[f] == 16 * w + i) value[i] = ~value[i];
      end
      @(negedge clk);
      check_word  = value;
      check_valid = 1'b1;
    end
    @(negedge clk);
    check_valid = 1'b0;
  endtask

  task automatic clear_count();
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
  endtask

  task automatic prbs_tests();
    int none[$];
    int five[$];
    int two[$];
    none = {};
    five = {200, 333, 517, 700, 901};
    two  = {1000, 1500};

    @(negedge clk);
    rst_n = 1'b1;
    count = 1'b1;

    // Each stream runs for a few words before the count is cleared, so the history holds it
    feed(0, 0, 64, none);
    expect_equal("PRBS7 without errors", errors, 0);

    clear_count();
    feed(0, 64 * 16, 64, five);
    expect_equal("PRBS7 with 5 line errors, three mismatches each", errors, 15);

    prbs31 = 1'b1;
    feed(1, 0, 4, none);
    clear_count();
    feed(1, 4 * 16, 128, two);
    expect_equal("PRBS31 with 2 line errors", errors, 6);

    feed(0, 0, 4, none);
    clear_count();
    feed(0, 4 * 16, 64, none);
    checks++;
    if (errors < 100) begin
      failures++;
      $display("  miss: PRBS7 checked as PRBS31 gives only %0d mismatches", errors);
    end

    prbs31 = 1'b0;
    feed(0, 0, 4, none);
    clear_count();
    count = 1'b0;
    feed(0, 4 * 16, 16, five);
    expect_equal("nothing counted while count is low", errors, 0);

    // PRBS31 words checked as PRBS7 hold the count at its top
    count = 1'b1;
    for (int round = 0; round < 6; round++) feed(1, 0, 2000, none);
    expect_equal("count saturates", errors, 16'hFFFF);
    feed(1, 0, 4, none);
    expect_equal("count stays saturated", errors, 16'hFFFF);
  endtask

  // Word path of rx_ctrl: stage B lines from the PRBS7 stream, error lines its inverse
  logic        ctrl_rst_n = 1'b1;
  logic        ck100 = 1'b0;
  logic [3:0]  bde = '0, bdo = '0, bee = '0, beo = '0;
  logic [5:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        wr = 1'b0;
  logic [15:0] rdata, word;
  logic        word_valid, short_mode, cal;
  logic [2:0]  boost;
  logic [5:0]  tap1_e, tap1_o, trim_de, trim_ee, trim_do, trim_eo;
  logic [4:0]  tap2_e, tap2_o, tap3_e, tap3_o;
  logic [7:0]  thr_ee, thr_eo;

  rx_ctrl dut (
    .ck100, .rst_n (ctrl_rst_n), .bde, .bdo, .bee, .beo, .addr, .wdata, .wr, .rd (1'b0),
    .rdata, .word, .word_valid, .boost, .short_mode, .cal, .tap1_e, .tap1_o, .tap2_e, .tap2_o,
    .tap3_e, .tap3_o, .trim_de, .trim_ee, .trim_do, .trim_eo, .thr_ee, .thr_eo
  );

  int edge_count = 0;

  // Lines for the next edge, then the edge
  task automatic line_edge();
    int base;
    base = 8 * edge_count;
    for (int k = 0; k < 4; k++) begin
      bde[k] = prbs7_bits[base + 2*k];
      bdo[k] = prbs7_bits[base + 2*k + 1];
      bee[k] = ~prbs7_bits[base + 2*k];
      beo[k] = ~prbs7_bits[base + 2*k + 1];
    end
    edge_count++;
    #2.5 ck100 = ~ck100;
    #2.5;
  endtask

  // Position of a 16-bit value among the last 112 bits sent, where a PRBS7 piece is unique, or -1
  function automatic int find_word(logic [15:0] value);
    logic [15:0] candidate;
    for (int n = 8 * edge_count - 112; n < 8 * edge_count - 15; n++) begin
      for (int i = 0; i < 16; i++) candidate[i] = prbs7_bits[n + i];
      if (candidate == value) return n;
    end
    return -1;
  endfunction

  task automatic write_slip(int slip);
    addr  = 6'h00;
    wdata = 16'(slip << 3);
    wr    = 1'b1;
    line_edge();
    line_edge();
    wr = 1'b0;
  endtask

  task automatic word_tests();
    int position, data_position, previous;
    ctrl_rst_n = 1'b0;
    #1 ctrl_rst_n = 1'b1;
    repeat (16) line_edge();
    expect_equal("word_valid after reset", word_valid, 1);

    // The time-ordered data word is a piece of the stream, its error word the inverse
    data_position = find_word(dut.data);
    checks++;
    if (data_position < 0) begin
      failures++;
      $display("  miss: the loops' data word is not a piece of the stream");
    end
    expect_equal("error word is the inverse of the data word", dut.error, 16'(~dut.data));
    expect_equal("data word starts on an even bit", data_position % 2, 0);

    // At each slip the output word is the stream, slip bits later than at slip 0
    write_slip(0);
    repeat (2) line_edge();
    previous = find_word(word);
    line_edge();
    line_edge();
    position = find_word(word);
    expect_equal("successive words at slip 0 are 16 bits apart", position - previous, 16);
    for (int slip = 1; slip < 16; slip += 7) begin
      write_slip(slip);
      repeat (2) line_edge();
      data_position = find_word(word);
      expect_equal($sformatf("word at slip %0d lies that many bits after a slip 0 boundary", slip),
                   (data_position - position + 1024) % 16, slip);
    end
  endtask

  initial begin
    #1;
    prbs_tests();
    word_tests();
    $display("unit_checks = %0d", checks);
    $display("unit_failures = %0d", failures);
    $finish;
  end

endmodule
