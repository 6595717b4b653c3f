// Word shift of the read stream by 0 to 15 bits.
module nowdq_word_shift (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        valid,
  input  logic [3:0]  shift,
  output logic [15:0] rdata,
  output logic        rvalid
);

  logic [15:0] previous;
  logic [31:0] window;

  assign window = {word, previous};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      rdata <= '0;
      rvalid <= 1'b0;
    end else begin
      rvalid <= valid;
      if (valid) begin
        previous <= word;
        rdata <= window[shift +: 16];
      end
    end
  end

endmodule
