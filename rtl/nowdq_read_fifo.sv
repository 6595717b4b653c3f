// Read FIFO from the receive clock into the word clock, with gray-coded pointers.
module nowdq_read_fifo #(
  parameter int ADDR_BITS = 3,
  parameter int START_LEVEL = 3
) (
  input  logic        clk_rx,
  input  logic        rst_rx_n,
  input  logic [15:0] write_data,
  input  logic        write_enable,
  input  logic        clk_word,
  input  logic        rst_word_n,
  output logic [15:0] read_data,
  output logic        read_valid
);

  localparam int DEPTH = 1 << ADDR_BITS;

  function automatic logic [ADDR_BITS:0] to_gray(input logic [ADDR_BITS:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic logic [ADDR_BITS:0] from_gray(input logic [ADDR_BITS:0] gray);
    logic [ADDR_BITS:0] binary;
    binary[ADDR_BITS] = gray[ADDR_BITS];
    for (int i = ADDR_BITS - 1; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  logic [15:0]        memory [DEPTH];
  logic [ADDR_BITS:0] write_pointer, write_gray, read_gray_at_write;
  logic [ADDR_BITS:0] read_pointer, read_gray, write_gray_at_read, level;
  logic               full, running, take;

  // WRITE SIDE
  nowdq_sync #(.WIDTH(ADDR_BITS + 1)) read_pointer_sync (
    .clk(clk_rx), .rst_n(rst_rx_n), .d(read_gray), .q(read_gray_at_write)
  );

  assign full = write_gray == {~read_gray_at_write[ADDR_BITS:ADDR_BITS-1],
                               read_gray_at_write[ADDR_BITS-2:0]};

  always_ff @(posedge clk_rx or negedge rst_rx_n) begin
    if (!rst_rx_n) begin
      write_pointer <= '0;
      write_gray <= '0;
    end else if (write_enable && !full) begin
      write_pointer <= write_pointer + 1'b1;
      write_gray <= to_gray(write_pointer + 1'b1);
    end
  end

  always_ff @(posedge clk_rx) begin
    if (write_enable && !full)
      memory[write_pointer[ADDR_BITS-1:0]] <= write_data;
  end

  // READ SIDE
  // Reading starts once START_LEVEL words wait, so that the two clocks can wander by
  // a word either way without an empty cycle. An empty FIFO restarts the wait.
  nowdq_sync #(.WIDTH(ADDR_BITS + 1)) write_pointer_sync (
    .clk(clk_word), .rst_n(rst_word_n), .d(write_gray), .q(write_gray_at_read)
  );

  assign level = from_gray(write_gray_at_read) - read_pointer;
  assign take = (running || level >= START_LEVEL) && level != 0;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      read_pointer <= '0;
      read_gray <= '0;
      running <= 1'b0;
      read_data <= '0;
      read_valid <= 1'b0;
    end else begin
      read_valid <= take;
      running <= take;
      if (take) begin
        read_data <= memory[read_pointer[ADDR_BITS-1:0]];
        read_pointer <= read_pointer + 1'b1;
        read_gray <= to_gray(read_pointer + 1'b1);
      end
    end
  end

endmodule
