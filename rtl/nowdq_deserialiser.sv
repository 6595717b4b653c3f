// 8:16 stage that pairs deserialiser bytes on the receive clock.
module nowdq_deserialiser (
  input  logic        clk_rx,
  input  logic        rst_rx_n,
  input  logic [7:0]  rd,
  output logic [15:0] word,
  output logic        word_valid
);

  logic       second;
  logic [7:0] first_half;

  always_ff @(posedge clk_rx or negedge rst_rx_n) begin
    if (!rst_rx_n) begin
      second <= 1'b0;
      first_half <= '0;
      word <= '0;
      word_valid <= 1'b0;
    end else begin
      second <= ~second;
      word_valid <= second;
      if (second)
        word <= {rd, first_half};
      else
        first_half <= rd;
    end
  end

endmodule
