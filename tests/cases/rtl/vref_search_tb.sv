// Reference search on passing windows of known codes, the longer run first and last.
module vref_search_tb;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [3:0] errors;
  logic [6:0] code;
  logic       done, pass, clipped;

  nowdq_vref_search search (
    .clk, .rst_n, .start, .abort(1'b0), .check_words(8'd4), .errors, .errors_valid(1'b1),
    .code, .done, .pass, .clipped
  );

  always #4 clk = ~clk;

  // Up to two passing runs a case, [low, high] inclusive.
  int low [2], high [2];
  assign errors = (code >= low[0] && code <= high[0]) || (code >= low[1] && code <= high[1]) ? 4'd0 : 4'd3;

  task automatic sweep(input string name, input int low0, input int high0, input int low1, input int high1);
    low[0] = low0;
    high[0] = high0;
    low[1] = low1;
    high[1] = high1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge done);
    #1;
    $display("%s_code = %0d", name, code);
    $display("%s_pass = %0d", name, pass);
    $display("%s_clipped = %0d", name, clipped);
  endtask

  initial begin
    #10 rst_n = 1'b1;
    sweep("short_first", 10, 20, 60, 90);
    sweep("long_first", 30, 60, 100, 110);
    sweep("equal", 10, 19, 40, 49);
    sweep("bottom", 0, 30, -1, -1);
    sweep("top", 120, 127, -1, -1);
    sweep("narrow", 50, 56, -1, -1);
    sweep("none", -1, -1, -1, -1);
    $finish(0);
  end

endmodule
