// Word alignment at every bit offset, and none on a PRBS stream.
module align_tb;

  import nowdq_pkg::*;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic        enable = 1'b0, valid = 1'b0;
  logic [15:0] word = '0, prbs_word, rdata;
  logic        found, rvalid;
  logic [3:0]  shift;
  logic        use_prbs = 1'b0;

  nowdq_prbs_gen generator (.clk, .rst_n, .select_prbs15(1'b0), .enable(1'b1), .word(prbs_word));
  nowdq_align aligner (.clk, .rst_n, .enable, .word, .valid, .found, .shift);
  nowdq_word_shift shifter (.clk, .rst_n, .word, .valid, .shift, .rdata, .rvalid);

  always #4 clk = ~clk;

  // Stream bit j carries ALIGN_WORD bit (j + offset) mod 16.
  function automatic logic [15:0] rotated(input int offset);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++)
      bits[i] = ALIGN_WORD[(i + offset) % 16];
    return bits;
  endfunction

  int waited, good;

  initial begin
    #10 rst_n = 1'b1;
    for (int offset = 0; offset < 16; offset++) begin
      @(negedge clk);
      enable = 1'b0;
      valid = 1'b1;
      repeat (3) begin
        word = prbs_word;
        @(negedge clk);
      end
      enable = 1'b1;
      waited = 0;
      while (!found && waited < 64) begin
        word = rotated(offset);
        @(negedge clk);
        waited++;
      end
      good = 0;
      repeat (8) begin
        @(negedge clk);
        good += rvalid && rdata == ALIGN_WORD;
      end
      $display("found_%0d = %0d", offset, found);
      $display("shift_%0d = %0d", offset, shift);
      $display("words_%0d = %0d", offset, waited);
      $display("aligned_%0d = %0d", offset, good);
    end

    @(negedge clk);
    enable = 1'b0;
    @(negedge clk);
    enable = 1'b1;
    repeat (2000) begin
      word = prbs_word;
      @(negedge clk);
    end
    $display("prbs_found = %0d", found);
    $finish(0);
  end

endmodule
