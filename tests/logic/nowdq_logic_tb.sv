// Testbench top of the logic bench: nowdq_ctrl with a receive buffer that the cocotb plant fills.
module nowdq_logic_tb;

  localparam int CHUNK = 256;  // receive clock cycles a buffer holds

  // CONTROLLER PORTS
  logic        clk_word = 1'b0, clk_tx = 1'b0, clk_rx = 1'b0, rst_n = 1'b0;
  logic [15:0] wdata = '0;
  logic        idle = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [7:0]  rd = 8'hff;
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

  // RECEIVE BUFFER
  // The plant writes the slicer decisions of receive cycles rd_base to rd_base + CHUNK - 1 at
  // once, so that Python runs once a buffer and not once a receive clock.
  logic [8*CHUNK-1:0] rd_chunk = {(8*CHUNK){1'b1}};
  logic [31:0]        rd_base = '0;
  logic [31:0]        rx_cycle = '0;
  logic [31:0]        position;
  logic               rd_need, rd_starved = 1'b0;

  assign position = rx_cycle - rd_base;
  assign rd_need = position >= CHUNK - 8;

  always @(posedge clk_rx) begin
    if (position < CHUNK)
      rd <= rd_chunk[8 * position[7:0] +: 8];
    else
      rd_starved <= 1'b1;
    rx_cycle <= rx_cycle + 1;
  end

endmodule
