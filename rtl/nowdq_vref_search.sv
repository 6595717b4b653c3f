// Reference search of one slicer.
module nowdq_vref_search
  import nowdq_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,         // pulse
  input  logic       abort,
  input  logic [7:0] check_words,
  input  logic [3:0] errors,        // errors of this slicer in the last word
  input  logic       errors_valid,
  output logic [6:0] code,
  output logic       done,          // pulse
  output logic       pass,
  output logic       clipped
);

  localparam int WAIT_CYCLES = 12;      // FIFO latency and checker history after a code step
  localparam int MIN_WINDOW = 8;

  typedef enum logic [2:0] {IDLE, PREAMBLE, WAIT, COUNT, NEXT, FINISH} state_t;

  state_t     state;
  logic [7:0] count;
  logic       any_error;
  logic [6:0] run_start, best_start, centre;
  logic [7:0] run_length, best_length, best_end;

  assign best_end = {1'b0, best_start} + best_length - 8'd1;
  assign centre = 7'({1'b0, best_start} + ((best_length - 8'd1) >> 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      any_error <= 1'b0;
      code <= CODE_MID;
      run_start <= '0;
      run_length <= '0;
      best_start <= '0;
      best_length <= '0;
      done <= 1'b0;
      pass <= 1'b0;
      clipped <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              code <= '0;
              count <= '0;
              run_length <= '0;
              best_length <= '0;
              pass <= 1'b0;
              clipped <= 1'b0;
              state <= PREAMBLE;
            end
          end

          PREAMBLE: begin
            if (count == PATTERN_LATENCY - 1) begin
              count <= '0;
              state <= WAIT;
            end else begin
              count <= count + 1'b1;
            end
          end

          // ONE CODE
          WAIT: begin
            any_error <= 1'b0;
            if (count == WAIT_CYCLES - 1) begin
              count <= '0;
              state <= COUNT;
            end else begin
              count <= count + 1'b1;
            end
          end

          COUNT: begin
            if (count >= check_words && count != 0) begin
              state <= NEXT;
            end else if (errors_valid) begin
              count <= count + 1'b1;
              if (errors != 0)
                any_error <= 1'b1;
            end
          end

          // RUN BOOKKEEPING
          NEXT: begin
            count <= '0;
            if (any_error) begin
              run_length <= '0;
            end else begin
              run_length <= run_length + 1'b1;
              if (run_length == 0)
                run_start <= code;
              if (run_length + 8'd1 > best_length) begin
                best_length <= run_length + 8'd1;
                best_start <= run_length == 0 ? code : run_start;
              end
            end
            if (code == 7'd127) begin
              state <= FINISH;
            end else begin
              code <= code + 1'b1;
              state <= WAIT;
            end
          end

          FINISH: begin
            pass <= best_length >= MIN_WINDOW;
            clipped <= best_length != 0 && (best_start == 0 || best_end == 8'd127);
            code <= best_length != 0 ? centre : CODE_MID;
            done <= 1'b1;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
