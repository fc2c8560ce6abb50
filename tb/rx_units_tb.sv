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
  logic        sync_lost;

  rx_prbs_check u_check (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .word_i       (check_word),
    .word_valid_i (check_valid),
    .prbs31_i     (prbs31),
    .count_i      (count),
    .clear_i      (clear),
    .errors_o     (errors),
    .sync_lost_o  (sync_lost)
  );

  // Sources of checker words
  localparam int FromPrbs7  = 0;
  localparam int FromPrbs31 = 1;
  localparam int FromWindow = 2;
  localparam int StuckLow   = 3;
  localparam int StuckHigh  = 4;

  // True pattern around a chosen state, so that the rare long runs of PRBS31 are in reach. The
  // state's bit 0 is placed at bit WindowState, and the recurrence fills both directions.
  localparam int WindowBits  = 4096;
  localparam int WindowState = 2048;
  logic window_bits [WindowBits];

  task automatic make_window(int order, logic [30:0] state);
    int tap;
    tap = (order == 31) ? 28 : 6;
    for (int i = 0; i < order; i++) window_bits[WindowState + i] = state[i];
    for (int n = WindowState + order; n < WindowBits; n++)
      window_bits[n] = window_bits[n - order] ^ window_bits[n - tap];
    for (int n = WindowState - 1; n >= 0; n--)
      window_bits[n] = window_bits[n + order] ^ window_bits[n + order - tap];
  endtask

  // Longest runs of zeros and ones among the bits fed since reset_runs
  int run_length = 0;
  logic run_value = 1'b0;
  int longest_run [2];

  task automatic reset_runs();
    run_length = 0;
    longest_run[0] = 0;
    longest_run[1] = 0;
  endtask

  // Words of a stream from bit first, with the bits at offsets flips inverted
  task automatic feed(int source, int first, int words, int flips[$]);
    logic [15:0] value;
    int          n;
    for (int w = 0; w < words; w++) begin
      for (int i = 0; i < 16; i++) begin
        n = first + 16 * w + i;
        case (source)
          FromPrbs7:  value[i] = prbs7_bits[n];
          FromPrbs31: value[i] = prbs31_bits[n];
          FromWindow: value[i] = window_bits[n];
          StuckLow:   value[i] = 1'b0;
          default:    value[i] = 1'b1;
        endcase
        foreach (flips[f]) if (flips[f] == 16 * w + i) value[i] = ~value[i];

        if (run_length > 0 && value[i] == run_value) begin
          run_length++;
        end else begin
          run_value  = value[i];
          run_length = 1;
        end
        if (run_value && run_length > longest_run[1]) longest_run[1] = run_length;
        if (!run_value && run_length > longest_run[0]) longest_run[0] = run_length;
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
    feed(FromPrbs7, 0, 64, none);
    expect_equal("PRBS7 without errors", errors, 0);

    clear_count();
    feed(FromPrbs7, 64 * 16, 64, five);
    expect_equal("PRBS7 with 5 line errors, three mismatches each", errors, 15);

    prbs31 = 1'b1;
    feed(FromPrbs31, 0, 4, none);
    clear_count();
    feed(FromPrbs31, 4 * 16, 128, two);
    expect_equal("PRBS31 with 2 line errors", errors, 6);

    feed(FromPrbs7, 0, 4, none);
    clear_count();
    feed(FromPrbs7, 4 * 16, 64, none);
    checks++;
    if (errors < 100) begin
      failures++;
      $display("  miss: PRBS7 checked as PRBS31 gives only %0d mismatches", errors);
    end

    prbs31 = 1'b0;
    feed(FromPrbs7, 0, 4, none);
    clear_count();
    count = 1'b0;
    feed(FromPrbs7, 4 * 16, 16, five);
    expect_equal("nothing counted while count is low", errors, 0);

    // PRBS7 words checked as PRBS31 hold the count at its top, by mismatches alone
    prbs31 = 1'b1;
    count  = 1'b1;
    for (int round = 0; round < 6; round++) feed(FromPrbs7, 0, 2000, none);
    expect_equal("count saturates", errors, 16'hFFFF);
    expect_equal("count saturates with no loss of sync", sync_lost, 0);
    feed(FromPrbs7, 0, 4, none);
    expect_equal("count stays saturated", errors, 16'hFFFF);
    prbs31 = 1'b0;

    run_tests();
  endtask

  // 64 words of a pattern around a state, after four words of lead-in and a clear, with the bit
  // just after the state inverted when asked. The state starts 12 bits into a word, so that its
  // runs cross word boundaries.
  task automatic true_window(int order, logic [30:0] state, bit invert_next);
    int none[$];
    none = {};
    make_window(order, state);
    if (invert_next) window_bits[WindowState + order] = ~window_bits[WindowState + order];
    feed(FromWindow, WindowState - 588, 4, none);
    clear_count();
    reset_runs();
    feed(FromWindow, WindowState - 524, 64, none);
  endtask

  // Stuck and true streams against the run limits (8 equal bits for PRBS7, 32 for PRBS31)
  task automatic run_tests();
    int none[$];
    int order;
    string name;
    none = {};

    for (int use31 = 0; use31 < 2; use31++) begin
      prbs31 = use31[0];
      order  = use31 ? 31 : 7;
      name   = use31 ? "PRBS31" : "PRBS7";

      // Stuck streams, too short to saturate the count by mismatches alone
      for (int source = StuckLow; source <= StuckHigh; source++) begin
        feed(use31 ? FromPrbs31 : FromPrbs7, 0, 4, none);
        clear_count();
        expect_equal($sformatf("%s clear drops sync_lost", name), sync_lost, 0);
        feed(source, 0, 8, none);
        expect_equal($sformatf("%s stuck at %0d sets sync_lost", name, source - StuckLow), sync_lost, 1);
        expect_equal($sformatf("%s stuck at %0d saturates the count", name, source - StuckLow), errors,
                     16'hFFFF);
      end

      // Nothing is set outside LOCK
      count = 1'b0;
      feed(use31 ? FromPrbs31 : FromPrbs7, 0, 4, none);
      clear_count();
      feed(StuckLow, 0, 8, none);
      expect_equal($sformatf("%s stuck while count is low leaves sync_lost", name), sync_lost, 0);
      count = 1'b1;

      // True pattern through its longest run of ones, then through its longest run of zeros
      true_window(order, '1, 1'b0);
      expect_equal($sformatf("%s longest run of ones fed", name), longest_run[1], order);
      expect_equal($sformatf("%s true pattern with its longest ones leaves sync_lost", name), sync_lost, 0);
      expect_equal($sformatf("%s true pattern with its longest ones counts nothing", name), errors, 0);
      true_window(order, 31'd1, 1'b0);
      expect_equal($sformatf("%s longest run of zeros fed", name), longest_run[0], order - 1);
      expect_equal($sformatf("%s true pattern with its longest zeros leaves sync_lost", name), sync_lost, 0);
      expect_equal($sformatf("%s true pattern with its longest zeros counts nothing", name), errors, 0);

      // The zero after the longest run of ones inverted, which gives a run of exactly the limit
      true_window(order, '1, 1'b1);
      expect_equal($sformatf("%s longest run fed with one bit inverted", name), longest_run[1], order + 1);
      expect_equal($sformatf("%s run of the limit sets sync_lost", name), sync_lost, 1);
      expect_equal($sformatf("%s run of the limit saturates the count", name), errors, 16'hFFFF);
      feed(FromWindow, WindowState - 512, 4, none);
      expect_equal($sformatf("%s sync_lost is sticky", name), sync_lost, 1);
    end

    prbs31 = 1'b0;
    clear_count();
    expect_equal("clear drops sync_lost", sync_lost, 0);
    expect_equal("clear empties the count", errors, 0);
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
