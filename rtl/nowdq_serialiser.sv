// 16:8 stage from the word clock to the transmit clock.
module nowdq_serialiser (
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic [15:0] word,
  input  logic        clk_tx,
  input  logic        rst_tx_n,
  output logic [7:0]  wd
);

  // WORD CLOCK SIDE
  logic [15:0] word_held;
  logic        word_toggle;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word_held <= '0;
      word_toggle <= 1'b0;
    end else begin
      word_held <= word;
      word_toggle <= ~word_toggle;
    end
  end

  // TRANSMIT CLOCK SIDE
  // These flip-flops take the falling edge of clk_tx. clk_word rises with clk_tx, so the toggle
  // is sampled half a period after it changes and never at a coincident edge. The half that
  // goes out next is chosen from transmit-side flip-flops alone, so nothing but the toggle's own
  // wire crosses in that half period. A word is taken at the second falling edge after its
  // clock edge, 6 ns after it changed and 2 ns before the next one (a two-cycle path in the
  // SDC). wd is then taken by the serialiser's own flip-flops half a period later.
  logic       toggle_seen, toggle_last;
  logic [7:0] upper_half;

  always_ff @(negedge clk_tx or negedge rst_tx_n) begin
    if (!rst_tx_n) begin
      toggle_seen <= 1'b0;
      toggle_last <= 1'b0;
      upper_half <= '0;
      wd <= '0;
    end else begin
      toggle_seen <= word_toggle;
      toggle_last <= toggle_seen;
      if (toggle_seen != toggle_last) begin
        wd <= word_held[7:0];
        upper_half <= word_held[15:8];
      end else begin
        wd <= upper_half;
      end
    end
  end

endmodule
