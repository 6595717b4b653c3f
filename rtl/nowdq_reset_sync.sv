// Reset synchroniser that asserts at once and releases on the second clock edge.
module nowdq_reset_sync #(
  parameter bit FALLING_EDGE = 1'b0  // for a domain whose flip-flops take the falling edge
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic meta;

  if (FALLING_EDGE) begin : g_falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        meta <= 1'b0;
        rst_sync_n <= 1'b0;
      end else begin
        meta <= 1'b1;
        rst_sync_n <= meta;
      end
    end
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        meta <= 1'b0;
        rst_sync_n <= 1'b0;
      end else begin
        meta <= 1'b1;
        rst_sync_n <= meta;
      end
    end
  end

endmodule
