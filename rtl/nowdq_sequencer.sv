// Bring-up sequencer with a time-out and a pass test on every step.
module nowdq_sequencer
  import nowdq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,           // pulse
  input  logic        force_codes,
  input  logic [23:0] timeout,
  input  logic        duty_tx_done,
  input  logic        duty_tx_pass,
  input  logic        duty_rx_done,
  input  logic        duty_rx_pass,
  input  logic        phase_done,
  input  logic        phase_pass,
  input  logic        vref_done,
  input  logic        vref_pass,
  input  logic        vref_clipped,
  input  logic [6:0]  vref_code,
  input  logic        align_found,
  input  logic [1:0]  host_pattern,
  output logic [2:0]  step,
  output logic        busy,
  output logic        ready,
  output logic [2:0]  failed_step,
  output logic        abort,           // pulse to every loop
  output logic        duty_tx_acquire,
  output logic        duty_rx_acquire,
  output logic        phase_acquire,
  output logic        phase_reacquire,
  output logic        vref_start,
  output logic        align_enable,
  output logic [1:0]  pattern,         // DRAM bench pattern while busy
  output logic        finish,          // ready is set on this edge, and the read error count cleared
  output logic [6:0]  vref_even,
  output logic [6:0]  vref_odd,
  output logic        clipped_even,
  output logic        clipped_odd
);

  logic [23:0] elapsed;
  logic        step_done, step_pass;
  logic        second_lock, handover;
  logic [6:0]  found_even, found_odd;

  // The slicer under search takes the search code, the other its found code or 64.
  assign vref_even = step == STEP_VREF_EVEN ? vref_code : found_even;
  assign vref_odd = step == STEP_VREF_ODD ? vref_code : found_odd;

  always_comb begin
    case (step)
      STEP_DUTY_TX:   begin step_done = duty_tx_done; step_pass = duty_tx_pass; end
      STEP_DUTY_RX:   begin step_done = duty_rx_done; step_pass = duty_rx_pass; end
      STEP_PHASE:     begin step_done = phase_done;   step_pass = phase_pass;   end
      STEP_VREF_EVEN,
      STEP_VREF_ODD:  begin step_done = vref_done;    step_pass = vref_pass;    end
      STEP_ALIGN:     begin step_done = align_found;  step_pass = 1'b1;         end
      default:        begin step_done = 1'b0;         step_pass = 1'b0;         end
    endcase
  end

  assign align_enable = step == STEP_ALIGN && !abort;

  always_comb begin
    case (step)
      STEP_VREF_EVEN, STEP_VREF_ODD: pattern = PATTERN_PRBS;
      STEP_ALIGN:                    pattern = handover ? host_pattern : PATTERN_ALIGN;
      default:                       pattern = PATTERN_NONE;
    endcase
  end

  // HANDOVER
  // After word alignment the DRAM bench gets the host's pattern, and ready waits until that
  // pattern has reached the read checker, so that the error count cleared at ready holds no
  // errors from the change of pattern.
  assign finish = busy && handover && !start && elapsed < timeout && elapsed == 24'(PATTERN_LATENCY - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= STEP_NONE;
      busy <= 1'b0;
      ready <= 1'b0;
      failed_step <= STEP_NONE;
      abort <= 1'b0;
      duty_tx_acquire <= 1'b0;
      duty_rx_acquire <= 1'b0;
      phase_acquire <= 1'b0;
      phase_reacquire <= 1'b0;
      vref_start <= 1'b0;
      elapsed <= '0;
      second_lock <= 1'b0;
      handover <= 1'b0;
      found_even <= CODE_MID;
      found_odd <= CODE_MID;
      clipped_even <= 1'b0;
      clipped_odd <= 1'b0;
    end else begin
      abort <= 1'b0;
      duty_tx_acquire <= 1'b0;
      duty_rx_acquire <= 1'b0;
      phase_acquire <= 1'b0;
      phase_reacquire <= 1'b0;
      vref_start <= 1'b0;
      elapsed <= elapsed + 1'b1;

      // START OR RESTART
      // A start aborts every loop first, so a start in the middle of training begins afresh.
      if (start) begin
        abort <= 1'b1;
        busy <= 1'b1;
        ready <= 1'b0;
        failed_step <= STEP_NONE;
        clipped_even <= 1'b0;
        clipped_odd <= 1'b0;
        elapsed <= '0;
        second_lock <= 1'b0;
        handover <= 1'b0;
        if (force_codes) begin
          step <= STEP_ALIGN;
        end else begin
          step <= STEP_DUTY_TX;
          found_even <= CODE_MID;
          found_odd <= CODE_MID;
        end
      end else if (busy && abort) begin
        duty_tx_acquire <= step == STEP_DUTY_TX;
        elapsed <= '0;

      // TIME-OUT
      end else if (busy && elapsed >= timeout) begin
        failed_step <= step;
        step <= STEP_NONE;
        busy <= 1'b0;
        abort <= 1'b1;
        handover <= 1'b0;

      // READY
      end else if (finish) begin
        step <= STEP_NONE;
        busy <= 1'b0;
        ready <= 1'b1;
        handover <= 1'b0;

      // NEXT STEP
      // The phase is locked again after the receive duty step, because a dcc_rx step moves
      // the rising edge of sclk by about half its correction.
      end else if (busy && !handover && step_done) begin
        elapsed <= '0;
        if (!step_pass) begin
          failed_step <= step;
          step <= STEP_NONE;
          busy <= 1'b0;
        end else begin
          case (step)
            STEP_DUTY_TX: begin
              step <= STEP_PHASE;
              phase_acquire <= 1'b1;
            end
            STEP_PHASE: begin
              if (second_lock) begin
                step <= STEP_VREF_EVEN;
                vref_start <= 1'b1;
              end else begin
                step <= STEP_DUTY_RX;
                duty_rx_acquire <= 1'b1;
              end
            end
            STEP_DUTY_RX: begin
              step <= STEP_PHASE;
              second_lock <= 1'b1;
              phase_reacquire <= 1'b1;
            end
            STEP_VREF_EVEN: begin
              step <= STEP_VREF_ODD;
              found_even <= vref_code;
              clipped_even <= vref_clipped;
              vref_start <= 1'b1;
            end
            STEP_VREF_ODD: begin
              step <= STEP_ALIGN;
              found_odd <= vref_code;
              clipped_odd <= vref_clipped;
            end
            default: handover <= 1'b1;
          endcase
        end
      end
    end
  end

endmodule
