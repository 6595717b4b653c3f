// 16:8 stage byte order and continuity.
module serialiser_tb;

  logic        clk_tx = 1'b0, clk_word = 1'b0, rst_n = 1'b0;
  logic        rst_word_n, rst_tx_n;
  logic [15:0] word = '0;
  logic [7:0]  wd, expected;
  int          bytes = 0, breaks = 0;
  logic        started = 1'b0;

  always #2 clk_tx = ~clk_tx;
  always @(posedge clk_tx) clk_word <= ~clk_word;

  nowdq_reset_sync word_reset (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  nowdq_reset_sync #(.FALLING_EDGE(1'b1)) tx_reset (.clk(clk_tx), .rst_n, .rst_sync_n(rst_tx_n));
  nowdq_serialiser serialiser (.clk_word, .rst_word_n, .word, .clk_tx, .rst_tx_n, .wd);

  // Word n carries bytes 2n and 2n + 1.
  always @(posedge clk_word)
    if (rst_word_n)
      word <= {word[15:8] + 8'd2, word[7:0] + 8'd2};
    else
      word <= 16'h0100;

  // The serialiser's flip-flops take wd on the rising edge of clk_tx.
  always @(posedge clk_tx) begin
    if (started) begin
      bytes++;
      if (wd != expected)
        breaks++;
      expected <= wd + 8'd1;
    end else if (wd == 8'd1) begin
      started <= 1'b1;
      expected <= 8'd2;
    end
  end

  initial begin
    #21 rst_n = 1'b1;
    #4000;
    $display("bytes = %0d", bytes);
    $display("breaks = %0d", breaks);
    $finish(0);
  end

endmodule
