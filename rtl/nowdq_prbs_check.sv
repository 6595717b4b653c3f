// Self-synchronising PRBS7 and PRBS15 checker, WIDTH bits a word clock, bit 0 first.
module nowdq_prbs_check #(
  parameter int WIDTH = 16,
  parameter int LOCK_WORDS = 4
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       select_prbs15,
  input  logic [WIDTH-1:0]           data,
  input  logic                       valid,
  output logic [$clog2(WIDTH+1)-1:0] errors,       // errors in the last valid word
  output logic                       errors_valid,
  output logic                       lock
);

  logic [14:0]       history;  // last 15 bits received, bit 14 the latest
  logic [WIDTH+14:0] stream, ones2, ones4, ones7, ones8, ones15;
  logic [WIDTH-1:0]  predicted, flagged;
  logic [$clog2(LOCK_WORDS+1)-1:0] clean_words;

  // Bit i of the word is stream bit 15 + i. The logic is written as whole-vector operations,
  // because bit loops and chains of bit assignments simulate ten times slower in Icarus.
  assign stream = {data, history};

  // onesN[j] is set when a one lies among stream bits j to j + N - 1.
  assign ones2 = stream | (stream >> 1);
  assign ones4 = ones2 | (ones2 >> 2);
  assign ones7 = ones4 | (ones4 >> 3);
  assign ones8 = ones4 | (ones4 >> 4);
  assign ones15 = ones8 | (ones8 >> 7);

  // Each bit is predicted from the bits 6 and 7 (14 and 15) before it. A run of zeros as
  // long as the register predicts zeros, so it is counted as errors: a stuck-low line never
  // locks. A stuck-high line fails the prediction on every bit.
  assign predicted = select_prbs15 ? stream[WIDTH:1] ^ stream[WIDTH-1:0]
                                   : stream[WIDTH+8:9] ^ stream[WIDTH+7:8];
  assign flagged = (data ^ predicted) | ~(select_prbs15 ? ones15[WIDTH:1] : ones7[WIDTH+8:9]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors <= '0;
      errors_valid <= 1'b0;
      clean_words <= '0;
      lock <= 1'b0;
    end else begin
      errors_valid <= valid;
      if (valid) begin
        history <= stream[WIDTH+14:WIDTH];
        errors <= $bits(errors)'($countones(flagged));
        if (flagged != '0) begin
          clean_words <= '0;
          lock <= 1'b0;
        end else if (clean_words < LOCK_WORDS) begin
          clean_words <= clean_words + 1'b1;
        end else begin
          lock <= 1'b1;
        end
      end
    end
  end

endmodule
