// Word alignment search on the raw read stream.
module nowdq_align
  import nowdq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] word,
  input  logic        valid,
  output logic        found,
  output logic [3:0]  shift
);

  logic [15:0] previous;
  logic [31:0] window;
  logic [15:0] matched;
  logic        hit;
  logic [3:0]  hit_shift, last_shift;
  logic [$clog2(ALIGN_MATCHES+1)-1:0] run;

  assign window = {word, previous};

  for (genvar s = 0; s < 16; s++) begin : g_shift
    assign matched[s] = window[s+15:s] == ALIGN_WORD;
  end

  // The rotations of ALIGN_WORD differ, so at most one shift matches, and the
  // shift is encoded from a one-hot vector.
  assign hit = matched != '0;
  assign hit_shift = {|(matched & 16'hFF00), |(matched & 16'hF0F0), |(matched & 16'hCCCC), |(matched & 16'hAAAA)};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      last_shift <= '0;
      run <= '0;
      found <= 1'b0;
      shift <= '0;
    end else if (!enable) begin
      run <= '0;
      found <= 1'b0;
    end else if (valid && !found) begin
      previous <= word;
      last_shift <= hit_shift;
      if (!hit)
        run <= '0;
      else if (run == 0 || hit_shift != last_shift)
        run <= 1;
      else
        run <= run + 1'b1;
      if (hit && run == ALIGN_MATCHES - 1 && hit_shift == last_shift) begin
        found <= 1'b1;
        shift <= hit_shift;
      end
    end
  end

endmodule
