// PRBS generator and checkers on clean, flipped and stuck streams, and on a decimated stream.
module prbs_tb;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic        select_prbs15 = 1'b0;
  logic [15:0] word, data;
  logic        valid = 1'b0;
  logic [4:0]  errors;
  logic        errors_valid, lock;
  logic [7:0]  even_data;
  logic [3:0]  even_errors;
  logic        even_valid, even_lock;

  nowdq_prbs_gen generator (.clk, .rst_n, .select_prbs15, .enable(1'b1), .word);

  nowdq_prbs_check #(.WIDTH(16)) word_checker (
    .clk, .rst_n, .select_prbs15, .data, .valid, .errors, .errors_valid, .lock
  );

  nowdq_prbs_check #(.WIDTH(8)) even_checker (
    .clk, .rst_n, .select_prbs15, .data(even_data), .valid, .errors(even_errors),
    .errors_valid(even_valid), .lock(even_lock)
  );

  for (genvar i = 0; i < 8; i++) begin : g_even
    assign even_data[i] = data[2 * i];
  end

  always #4 clk = ~clk;

  int total, even_total, lock_words;
  logic locked_ever;

  // Count from the word after the inputs settle, on the negative edge.
  task automatic run(input int words, input int flip_word, input int flip_bit, input int source);
    total = 0;
    even_total = 0;
    locked_ever = 1'b0;
    for (int n = 0; n < words; n++) begin
      @(negedge clk);
      case (source)
        0: data = word;
        1: data = '0;
        default: data = '1;
      endcase
      if (n == flip_word)
        data[flip_bit] = ~data[flip_bit];
      valid = 1'b1;
      @(posedge clk);
      #1;
      if (n >= 8) begin
        total += errors;
        even_total += even_errors;
        locked_ever |= lock;
      end
    end
  endtask

  initial begin
    #10 rst_n = 1'b1;
    for (int prbs = 0; prbs < 2; prbs++) begin
      select_prbs15 = prbs[0];
      repeat (4) @(posedge clk);

      // GENERATOR WORDS FOR THE REFERENCE
      for (int n = 0; n < 12; n++) begin
        @(negedge clk);
        $display("word_%0d_%0d = %0d", prbs, n, word);
      end

      run(64, -1, 0, 0);
      $display("clean_errors_%0d = %0d", prbs, total);
      $display("clean_lock_%0d = %0d", prbs, lock);
      $display("even_errors_%0d = %0d", prbs, even_total);
      $display("even_lock_%0d = %0d", prbs, even_lock);

      run(64, 40, 5, 0);
      $display("flip_errors_%0d = %0d", prbs, total);
      $display("flip_lock_after_%0d = %0d", prbs, lock);

      run(64, -1, 0, 1);
      $display("zeros_errors_%0d = %0d", prbs, total);
      $display("zeros_lock_%0d = %0d", prbs, locked_ever);
      $display("zeros_even_errors_%0d = %0d", prbs, even_total);

      run(64, -1, 0, 2);
      $display("ones_errors_%0d = %0d", prbs, total);
      $display("ones_lock_%0d = %0d", prbs, locked_ever);
    end
    $finish(0);
  end

endmodule
