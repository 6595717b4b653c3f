// Interpolator phase acquisition and tracking.
module nowdq_phase_loop
  import nowdq_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       acquire,    // pulse: scan up from the present code
  input  logic       reacquire,  // pulse: back off PHASE_BACK_OFF codes, then scan up
  input  logic       abort,
  input  logic       track,      // tracking allowed
  input  logic       gap,        // idle gap open
  input  logic       q,          // synchronised detector decision
  output logic [7:0] code,
  output logic       done,       // pulse
  output logic       pass,
  output logic       polarity    // detector decision just below the lock point
);

  localparam int WAIT_CYCLES = 3;
  localparam int SAMPLES = 5;

  typedef enum logic [2:0] {IDLE, BACK, WAIT, SAMPLE, DECIDE} state_t;
  typedef enum logic [1:0] {FIRST, SCAN, TRACKING} phase_t;

  state_t     state;
  phase_t     phase;
  logic [8:0] walked;  // codes moved since the scan began, or backed off
  logic [2:0] count, ones;
  logic       majority, reference, gap_used, above;

  assign majority = ones >= 3'((SAMPLES + 1) / 2);
  assign above = majority ^ polarity;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= FIRST;
      code <= '0;
      walked <= '0;
      count <= '0;
      ones <= '0;
      reference <= 1'b0;
      gap_used <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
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
            walked <= '0;
            if (acquire || reacquire) begin
              phase <= FIRST;
              pass <= 1'b0;
              if (reacquire)
                state <= BACK;
              else
                state <= WAIT;
            end else if (track && gap && !gap_used) begin
              phase <= TRACKING;
              gap_used <= 1'b1;
              state <= WAIT;
            end
          end

          // One code a word clock, so the interpolator never moves by more than one unit.
          BACK: begin
            code <= code - 1'b1;
            if (walked == 9'(PHASE_BACK_OFF - 1)) begin
              walked <= '0;
              state <= WAIT;
            end else begin
              walked <= walked + 1'b1;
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
          // The code is 8 bits and wraps, 255 + 1 giving 0.
          DECIDE: begin
            count <= '0;
            state <= WAIT;
            case (phase)
              FIRST: begin
                reference <= majority;
                phase <= SCAN;
                walked <= 9'd1;
                code <= code + 1'b1;
              end

              SCAN: begin
                if (majority != reference) begin
                  polarity <= reference;
                  pass <= 1'b1;
                  done <= 1'b1;
                  state <= IDLE;
                end else if (walked == 9'(PHASE_SCAN_CODES)) begin
                  done <= 1'b1;
                  state <= IDLE;
                end else begin
                  walked <= walked + 1'b1;
                  code <= code + 1'b1;
                end
              end

              default: begin
                state <= IDLE;
                code <= above ? code - 1'b1 : code + 1'b1;
              end
            endcase
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
