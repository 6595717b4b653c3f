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
  // These flip-flops take the falling edge of clk_tx. clk_word rises with clk_tx, so the word
  // register and its toggle are sampled half a period after they change and never at a
  // coincident edge. wd is then taken by the serialiser's own flip-flops half a period later.
  logic       toggle_seen;
  logic [7:0] upper_half;

  always_ff @(negedge clk_tx or negedge rst_tx_n) begin
    if (!rst_tx_n) begin
      toggle_seen <= 1'b0;
      upper_half <= '0;
      wd <= '0;
    end else begin
      toggle_seen <= word_toggle;
      if (word_toggle != toggle_seen) begin
        wd <= word_held[7:0];
        upper_half <= word_held[15:8];
      end else begin
        wd <= upper_half;
      end
    end
  end

endmodule
