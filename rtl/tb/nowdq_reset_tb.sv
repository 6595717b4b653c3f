// Reset test top that checks every output of nowdq_ctrl for X and Z.
module nowdq_reset_tb;

  logic        clk_word = 1'b0, clk_tx = 1'b0, clk_rx = 1'b0, rst_n = 1'b0;
  logic [15:0] wdata = '0;
  logic        idle = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [7:0]  rd = '0;
  logic        q_duty_tx = 1'b0, q_duty_rx = 1'b0, q_dll = 1'b0;

  logic [15:0] rdata;
  logic        rvalid;
  logic [31:0] reg_rdata;
  logic [7:0]  wd;
  logic        oe, odt_en, half;
  logic [6:0]  dcc_tx, dcc_rx, vref_even, vref_odd;
  logic        chop_tx, dclk_tx, chop_rx, dclk_rx;
  logic [7:0]  pi;
  logic [1:0]  dram_pattern;

  nowdq_ctrl dut (.*);

  // OUTPUTS UNDER TEST
  localparam int WIDTH = 102;
  logic [WIDTH-1:0] outputs, unknown;

  assign outputs = {rdata, rvalid, reg_rdata, wd, oe, odt_en, half, dcc_tx, chop_tx, dclk_tx,
                    dcc_rx, chop_rx, dclk_rx, pi, vref_even, vref_odd, dram_pattern};

  // CLOCKS
  // Units are 1 ns at 2 Gb/s: clk_tx 250 MHz, clk_word its half, clk_rx at another phase.
  always #2 clk_tx = ~clk_tx;
  always @(posedge clk_tx) clk_word <= ~clk_word;
  initial begin
    #1;
    forever #2 clk_rx = ~clk_rx;
  end

  // The register port is stepped through every address so that each read path is checked.
  initial begin
    unknown = '0;
    #37 rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
    repeat (64) begin
      @(negedge clk_word);
      for (int i = 0; i < WIDTH; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
      reg_addr = reg_addr + 1'b1;
      rd = rd + 8'd37;
    end
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
