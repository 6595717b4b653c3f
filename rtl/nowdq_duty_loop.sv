// Duty-correction loop of one clock pair.
module nowdq_duty_loop
  import nowdq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        acquire,     // pulse: start the search
  input  logic        abort,
  input  logic        track,       // tracking allowed
  input  logic        gap,         // idle gap open for a read
  input  logic [15:0] settle,
  input  logic        q,           // synchronised sensor decision
  output logic [6:0]  code,
  output logic        chop,
  output logic        dclk,
  output logic        done,        // pulse
  output logic        pass,
  output logic [6:0]  trip_plain,  // swap state 0
  output logic [6:0]  trip_swapped // swap state 1
);

  localparam int STROBE_CYCLES = 4;

  typedef enum logic [2:0] {IDLE, SETTLE, STROBE, DECIDE, APPLY} state_t;
  typedef enum logic [1:0] {SEARCH, VERIFY, TRACKING} phase_t;

  state_t     state;
  phase_t     phase;
  logic [15:0] count;
  logic [2:0]  bit_index;
  logic [6:0]  result, found;  // found: search result with this read
  logic [3:0]  verify_reads;
  logic        seen_low, seen_high;
  logic        decision, gap_used, next_chop;
  logic [6:0]  mean;
  logic [7:0]  trip_sum;

  assign trip_sum = trip_plain + trip_swapped + 8'd1;
  assign mean = trip_sum[7:1];

  // Verify codes two steps either side of the mean, held off the rails
  logic [6:0]  verify_low, verify_high;

  assign verify_low = (mean < 7'd2) ? 7'd0 : mean - 7'd2;
  assign verify_high = (mean > 7'd125) ? 7'd127 : mean + 7'd2;

  // Orient each decision so that 1 means the code lies above the trip code.
  assign decision = q ^ chop;
  assign found = decision ? result : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= SEARCH;
      count <= '0;
      bit_index <= '0;
      result <= '0;
      verify_reads <= '0;
      seen_low <= 1'b0;
      seen_high <= 1'b0;
      gap_used <= 1'b0;
      next_chop <= 1'b0;
      code <= CODE_MID;
      chop <= 1'b0;
      dclk <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      trip_plain <= CODE_MID;
      trip_swapped <= CODE_MID;
    end else begin
      done <= 1'b0;
      if (!gap)
        gap_used <= 1'b0;

      if (abort) begin
        state <= IDLE;
        dclk <= 1'b0;
        code <= mean;
      end else begin
        case (state)

          // WAIT FOR WORK
          IDLE: begin
            if (acquire) begin
              phase <= SEARCH;
              pass <= 1'b0;
              bit_index <= 3'd6;
              result <= '0;
              code <= 7'h40;
              chop <= 1'b0;
              count <= '0;
              state <= SETTLE;
            end else if (track && gap && !gap_used) begin
              phase <= TRACKING;
              gap_used <= 1'b1;
              chop <= next_chop;
              code <= next_chop ? trip_swapped : trip_plain;
              count <= '0;
              state <= SETTLE;
            end
          end

          // SENSOR READ
          SETTLE: begin
            if (phase == TRACKING && !gap) begin
              code <= mean;
              state <= IDLE;
            end else if (count >= settle) begin
              dclk <= 1'b1;
              count <= '0;
              state <= STROBE;
            end else begin
              count <= count + 1'b1;
            end
          end

          STROBE: begin
            if (phase == TRACKING && !gap) begin
              dclk <= 1'b0;
              code <= mean;
              state <= IDLE;
            end else if (count == STROBE_CYCLES - 1) begin
              dclk <= 1'b0;
              state <= DECIDE;
            end else begin
              count <= count + 1'b1;
            end
          end

          // USE THE DECISION
          // q was sampled on the third edge after dclk rose, while dclk was still high.
          DECIDE: begin
            count <= '0;
            state <= SETTLE;
            case (phase)
              SEARCH: begin
                if (bit_index != 0) begin
                  result <= found;
                  bit_index <= bit_index - 1'b1;
                  code <= found | (7'd1 << (bit_index - 1'b1));
                end else if (!chop) begin
                  trip_plain <= found;
                  bit_index <= 3'd6;
                  result <= '0;
                  code <= 7'h40;
                  chop <= 1'b1;
                end else begin
                  trip_swapped <= found;
                  if (trip_plain == 0 || trip_plain == 7'd127 || found == 0 || found == 7'd127) begin
                    code <= (trip_plain + found + 8'd1) >> 1;
                    done <= 1'b1;
                    state <= IDLE;
                  end else begin
                    phase <= VERIFY;
                    verify_reads <= '0;
                    seen_low <= 1'b0;
                    seen_high <= 1'b0;
                    code <= (trip_plain + found + 8'd1) >> 1;
                    chop <= 1'b0;
                  end
                end
              end

              // Reads alternate the swap state and step two codes either side of the mean, so
              // that a trip code found one code off still shows both decisions.
              VERIFY: begin
                seen_low <= seen_low | ~decision;
                seen_high <= seen_high | decision;
                verify_reads <= verify_reads + 1'b1;
                chop <= ~chop;
                code <= (verify_reads[1] ^ verify_reads[0]) ? verify_high : verify_low;
                if (verify_reads == 4'd15) begin
                  pass <= (seen_low | ~decision) & (seen_high | decision);
                  done <= 1'b1;
                  code <= mean;
                  state <= IDLE;
                end
              end

              TRACKING: begin
                if (!chop)
                  trip_plain <= decision ? trip_plain - (trip_plain != 0) : trip_plain + (trip_plain != 7'd127);
                else
                  trip_swapped <= decision ? trip_swapped - (trip_swapped != 0) : trip_swapped + (trip_swapped != 7'd127);
                next_chop <= ~chop;
                state <= APPLY;
              end

              default: state <= IDLE;
            endcase
          end

          // The mean is taken a cycle after the trip code moves.
          APPLY: begin
            code <= mean;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
