// Delay-line acquisition and tracking.
module nowdq_dll_loop
  import nowdq_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       acquire,   // pulse: start the scan
  input  logic       abort,
  input  logic       track,     // tracking allowed
  input  logic       gap,       // idle gap open
  input  logic [7:0] guard,     // fine steps kept free at each end
  input  logic       q,         // synchronised detector decision, 1 = late
  output logic [4:0] coarse,
  output logic [4:0] fine,
  output logic       done,      // pulse
  output logic       pass,
  output logic       line_end,  // an end of the line was reached
  output logic       polarity   // 1 when locked on a falling transition of the detector
);

  localparam int WAIT_CYCLES = 3;
  localparam int SAMPLES = 5;

  typedef enum logic [1:0] {IDLE, WAIT, SAMPLE, DECIDE} state_t;
  typedef enum logic [1:0] {FIRST, SCAN, TRACKING} phase_t;

  state_t      state;
  phase_t      phase;
  logic [9:0]  code;  // linear code n = coarse * 16 + fine
  logic [9:0]  limit;
  logic [2:0]  count, ones;
  logic        majority, reference, gap_used, late;
  logic [5:0]  coarse_wide;

  // CODE TO COARSE AND FINE
  // fine stays in 8..23 away from the ends of the line, so each coarse step trades one unit
  // for 16 fine steps and the hand-over moves the delay by about one fine step.
  assign coarse_wide = code < 10'd8 ? 6'd0 : 6'((code - 10'd8) >> 4);
  assign coarse = coarse_wide > 6'd31 ? 5'd31 : coarse_wide[4:0];
  assign fine = 5'(code - {coarse, 4'd0});

  assign limit = 10'(DLL_CODE_MAX) - {2'd0, guard};
  assign majority = ones >= 3'((SAMPLES + 1) / 2);
  assign late = majority ^ polarity;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= FIRST;
      code <= 10'd264;  // mid-line until trained
      count <= '0;
      ones <= '0;
      reference <= 1'b0;
      gap_used <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      line_end <= 1'b0;
      polarity <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!gap)
        gap_used <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)

          // WAIT FOR WORK
          IDLE: begin
            count <= '0;
            if (acquire) begin
              phase <= FIRST;
              pass <= 1'b0;
              line_end <= 1'b0;
              code <= {2'd0, guard};
              state <= WAIT;
            end else if (track && gap && !gap_used) begin
              phase <= TRACKING;
              gap_used <= 1'b1;
              state <= WAIT;
            end
          end

          // DETECTOR MAJORITY
          WAIT: begin
            ones <= '0;
            if (phase == TRACKING && !gap) begin
              state <= IDLE;
            end else if (count == WAIT_CYCLES - 1) begin
              count <= '0;
              state <= SAMPLE;
            end else begin
              count <= count + 1'b1;
            end
          end

          SAMPLE: begin
            ones <= ones + q;
            if (phase == TRACKING && !gap) begin
              state <= IDLE;
            end else if (count == SAMPLES - 1) begin
              state <= DECIDE;
            end else begin
              count <= count + 1'b1;
            end
          end

          // STEP THE CODE
          DECIDE: begin
            count <= '0;
            state <= WAIT;
            case (phase)
              FIRST: begin
                reference <= majority;
                phase <= SCAN;
                if (code >= limit) begin
                  line_end <= 1'b1;
                  done <= 1'b1;
                  state <= IDLE;
                end else begin
                  code <= code + 1'b1;
                end
              end

              SCAN: begin
                if (majority != reference) begin
                  polarity <= reference;
                  pass <= 1'b1;
                  done <= 1'b1;
                  state <= IDLE;
                end else if (code >= limit) begin
                  line_end <= 1'b1;
                  done <= 1'b1;
                  state <= IDLE;
                end else begin
                  code <= code + 1'b1;
                end
              end

              default: begin
                state <= IDLE;
                if (late) begin
                  if (code == 0)
                    line_end <= 1'b1;
                  else
                    code <= code - 1'b1;
                end else begin
                  if (code == 10'(DLL_CODE_MAX))
                    line_end <= 1'b1;
                  else
                    code <= code + 1'b1;
                end
              end
            endcase
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
