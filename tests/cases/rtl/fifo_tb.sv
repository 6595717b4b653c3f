// 8:16 stage and read FIFO at several receive clock phases, counting lost or repeated words.
module fifo_tb;

  logic clk_tx = 1'b0, clk_word = 1'b0, rst_n = 1'b0;

  always #2 clk_tx = ~clk_tx;
  always @(posedge clk_tx) clk_word <= ~clk_word;

  initial begin
    #21 rst_n = 1'b1;
    #24000;
    $finish(0);
  end

  // One lane a receive clock: phases 0 to 3.5 ns, and one whose period is 0.05 % long.
  localparam int LANES = 9;

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    localparam real PHASE = 0.5 * (lane % 8);
    localparam real HALF_PERIOD = lane == 8 ? 2.001 : 2.0;

    logic        clk_rx = 1'b0, rst_rx_n, rst_word_n;
    logic [7:0]  rd = '0;
    logic [15:0] rx_word, word, last;
    logic        rx_valid, valid, started = 1'b0;
    int          words = 0, breaks = 0, gaps = 0;

    initial begin
      #(PHASE);
      forever #(HALF_PERIOD) clk_rx = ~clk_rx;
    end

    nowdq_reset_sync rx_reset (.clk(clk_rx), .rst_n, .rst_sync_n(rst_rx_n));
    nowdq_reset_sync word_reset (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));

    always @(posedge clk_rx)
      rd <= rd + 8'd1;

    nowdq_deserialiser deserialiser (.clk_rx, .rst_rx_n, .rd, .word(rx_word), .word_valid(rx_valid));

    nowdq_read_fifo read_fifo (
      .clk_rx, .rst_rx_n, .write_data(rx_word), .write_enable(rx_valid),
      .clk_word, .rst_word_n, .read_data(word), .read_valid(valid)
    );

    // Each word holds two consecutive bytes, and follows the word before it.
    always @(posedge clk_word) begin
      if (valid) begin
        if (word[15:8] != word[7:0] + 8'd1 || (started && word[7:0] != last[15:8] + 8'd1))
          breaks++;
        words++;
        last <= word;
        started <= 1'b1;
      end else if (started) begin
        gaps++;
      end
    end

    final begin
      $display("words_%0d = %0d", lane, words);
      $display("breaks_%0d = %0d", lane, breaks);
      $display("gaps_%0d = %0d", lane, gaps);
    end
  end

endmodule
