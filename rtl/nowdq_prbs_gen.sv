// PRBS7 and PRBS15 generator, 16 bits a word clock, bit 0 first.
module nowdq_prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        select_prbs15,  // 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS15 (x^15 + x^14 + 1)
  input  logic        enable,
  output logic [15:0] word
);

  logic [14:0] state;  // last 15 bits sent, bit 14 the latest
  logic [14:0] start;
  logic [15:0] next;

  // Every new bit is the parity of a fixed set of state bits. The sets are found at
  // elaboration, so that simulation sees one reduction a bit and no chain through the word.
  function automatic logic [16*15-1:0] taps(input logic prbs15);
    logic [30:0][14:0] rows;
    for (int j = 0; j < 15; j++)
      rows[j] = 15'd1 << j;
    for (int i = 0; i < 16; i++)
      rows[15 + i] = prbs15 ? rows[i + 1] ^ rows[i] : rows[i + 9] ^ rows[i + 8];
    return rows[30:15];
  endfunction

  localparam logic [16*15-1:0] TAPS_PRBS7 = taps(1'b0);
  localparam logic [16*15-1:0] TAPS_PRBS15 = taps(1'b1);

  // A state left by PRBS15 can hold seven zeros, which PRBS7 would never leave, so an
  // all-zero register is reloaded with ones.
  assign start = (select_prbs15 ? state == '0 : state[14:8] == '0) ? '1 : state;

  for (genvar i = 0; i < 16; i++) begin : g_bit
    assign next[i] = ^(start & (select_prbs15 ? TAPS_PRBS15[15*i +: 15] : TAPS_PRBS7[15*i +: 15]));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '1;
      word <= '0;
    end else if (enable) begin
      state <= next[15:1];
      word <= next;
    end
  end

endmodule
