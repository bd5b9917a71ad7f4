// Calibration sequencer

module pll_seq (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       window_done,
  input  logic [9:0] window_count,
  output logic       window_restart,
  input  logic       railed,

  input  logic       standby_req,
  input  logic       restart,
  input  logic       override_en,
  input  logic [3:0] override_band,

  output logic       en_bias,
  output logic       en_vco,
  output logic       hold,
  output logic [3:0] band,
  output logic       div_rstb,
  output logic       pfd_rstb,
  output logic       lock,
  output logic       cal_fail,
  output logic       lol_event,
  output logic [3:0] state
);

  localparam logic [3:0] S_RESET    = 4'd0;
  localparam logic [3:0] S_BIAS     = 4'd1;
  localparam logic [3:0] S_SEARCH   = 4'd2;
  localparam logic [3:0] S_CHOOSE   = 4'd3;
  localparam logic [3:0] S_HANDOVER = 4'd4;
  localparam logic [3:0] S_CHECK    = 4'd5;
  localparam logic [3:0] S_LOCKED   = 4'd6;
  localparam logic [3:0] S_STANDBY  = 4'd7;
  localparam logic [3:0] S_CAL_FAIL = 4'd8;

  localparam int BIAS_CYCLES     = 64;
  localparam int SETTLE_CYCLES   = 16;
  localparam int HANDOVER_CYCLES = 16;
  localparam int CHECK_WINDOWS   = 4;

  // Release the pump only after the first fb edge (~2 ns after div_rstb) and before the
  // pfd, so that no up pulse latched while hold was high reaches the filter.
  localparam int DIV_RELEASE  = 8;
  localparam int PUMP_RELEASE = 10;
  localparam int PFD_RELEASE  = 11;

  localparam logic [9:0] NOMINAL = 10'd256;

  // measure |count - 256|
  function automatic logic [9:0] distance(input logic [9:0] count);
    return (count >= NOMINAL) ? count - NOMINAL : NOMINAL - count;
  endfunction

  // The trial that counted a code is the step of its lowest set bit.
  function automatic logic [1:0] trial_of(input logic [3:0] code);
    casez (code)
      4'b???1: return 2'd0;
      4'b??10: return 2'd1;
      4'b?100: return 2'd2;
      default: return 2'd3;
    endcase
  endfunction

  logic [6:0] timer, timer_n;
  logic [3:0] state_n, band_n;
  logic [1:0] step, step_n;
  logic       counting, counting_n;
  logic       zero_window, zero_window_n;
  logic [3:0][9:0] counts, counts_n;
  logic [9:0] count_zero, count_zero_n;
  logic [2:0] windows, windows_n;
  logic [1:0] quiet_run, quiet_run_n;
  logic       retried, retried_n;

  logic       enter_search, enter_fail;
  logic       clean;
  logic [2:0] windows_next;
  logic [1:0] quiet_next;
  logic [3:0] kept, above;
  logic [9:0] own_count, above_count;
  logic       take_above, choose_fail;
  logic [3:0] chosen;

  // choose between the final band and the next band down in frequency
  always_comb begin
    above       = band + 1'b1;
    own_count   = (band == 4'd0) ? count_zero : counts[trial_of(band)];
    above_count = counts[trial_of(above)];
    take_above  = (band != 4'd15) && (distance(above_count) < distance(own_count));
    chosen      = take_above ? above : band;
    choose_fail = (take_above ? distance(above_count) : distance(own_count)) >= 10'd3;
  end

  // The comparators are judged at the end of a window only, because the pump's first
  // pulses after a handover kick vctrl past the thresholds for a few nanoseconds.
  assign clean         = (distance(window_count) <= 10'd1) && !railed;
  assign windows_next  = windows + 1'b1;
  assign quiet_next    = clean ? quiet_run + 1'b1 : 2'd0;
  assign kept          = (window_count > NOMINAL) ? band : band & ~(4'd1 << step);

  assign window_restart = (state == S_SEARCH && !counting && timer == SETTLE_CYCLES - 1)
                       || (state == S_HANDOVER && timer == HANDOVER_CYCLES - 1);

  // compute the next state
  always_comb begin
    state_n       = state;
    timer_n       = timer;
    band_n        = band;
    step_n        = step;
    counting_n    = counting;
    zero_window_n = zero_window;
    counts_n      = counts;
    count_zero_n  = count_zero;
    windows_n     = windows;
    quiet_run_n   = quiet_run;
    retried_n     = retried;
    lol_event     = 1'b0;
    enter_search  = 1'b0;
    enter_fail    = 1'b0;

    if (restart && state != S_RESET && state != S_BIAS && state != S_STANDBY) begin
      retried_n    = 1'b0;
      enter_search = 1'b1;
    end else if (standby_req && (state == S_HANDOVER || state == S_CHECK || state == S_LOCKED)) begin
      state_n = S_STANDBY;
    end else begin
      case (state)
        S_RESET: begin
          state_n = S_BIAS;
          timer_n = '0;
        end

        S_BIAS: begin
          timer_n = timer + 1'b1;
          if (timer == BIAS_CYCLES - 1)
            enter_search = 1'b1;
        end

        S_SEARCH: begin
          if (!counting) begin
            timer_n = timer + 1'b1;
            if (timer == SETTLE_CYCLES - 1)
              counting_n = 1'b1;
          end else if (window_done) begin
            counting_n = 1'b0;
            timer_n    = '0;
            if (zero_window) begin
              count_zero_n = window_count;
              state_n      = S_CHOOSE;
            end else begin
              counts_n[step] = window_count;
              if (step != 2'd0) begin
                band_n = kept | (4'd1 << (step - 1'b1));
                step_n = step - 1'b1;
              end else if (kept == 4'd0) begin
                // code 0 was never counted: give it a window of its own
                band_n        = 4'd0;
                zero_window_n = 1'b1;
              end else begin
                band_n  = kept;
                state_n = S_CHOOSE;
              end
            end
          end
        end

        S_CHOOSE: begin
          if (choose_fail) begin
            enter_fail = 1'b1;
          end else begin
            band_n  = chosen;
            state_n = S_HANDOVER;
            timer_n = '0;
          end
        end

        S_HANDOVER: begin
          timer_n = timer + 1'b1;
          if (timer == HANDOVER_CYCLES - 1) begin
            state_n     = S_CHECK;
            windows_n   = '0;
            quiet_run_n = '0;
          end
        end

        S_CHECK: begin
          if (window_done) begin
            windows_n   = windows_next;
            quiet_run_n = quiet_next;
            if (quiet_next == 2'd2) begin
              state_n   = S_LOCKED;
              retried_n = 1'b0;
            end else if ((windows_next >= 3'd2 && railed) || windows_next == CHECK_WINDOWS) begin
              enter_fail = 1'b1;
            end
          end
        end

        S_LOCKED: begin
          if (window_done && (railed || distance(window_count) >= 10'd3)) begin
            lol_event   = 1'b1;
            state_n     = S_CHECK;
            windows_n   = '0;
            quiet_run_n = '0;
          end
        end

        S_STANDBY: begin
          if (!standby_req) begin
            state_n = S_HANDOVER;
            timer_n = '0;
          end
        end

        S_CAL_FAIL: ;

        default: state_n = S_RESET;
      endcase
    end

    // a failed check searches once more, then gives up
    if (enter_fail) begin
      if (retried) begin
        state_n = S_CAL_FAIL;
      end else begin
        retried_n    = 1'b1;
        enter_search = 1'b1;
      end
    end

    if (enter_search) begin
      timer_n = '0;
      if (override_en) begin
        band_n  = override_band;
        state_n = S_HANDOVER;
      end else begin
        band_n        = 4'b1000;
        step_n        = 2'd3;
        counting_n    = 1'b0;
        zero_window_n = 1'b0;
        state_n       = S_SEARCH;
      end
    end
  end

  // register the state and counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_RESET;
      timer       <= '0;
      band        <= '0;
      step        <= '0;
      counting    <= 1'b0;
      zero_window <= 1'b0;
      counts      <= '0;
      count_zero  <= '0;
      windows     <= '0;
      quiet_run   <= '0;
      retried     <= 1'b0;
    end else begin
      state       <= state_n;
      timer       <= timer_n;
      band        <= band_n;
      step        <= step_n;
      counting    <= counting_n;
      zero_window <= zero_window_n;
      counts      <= counts_n;
      count_zero  <= count_zero_n;
      windows     <= windows_n;
      quiet_run   <= quiet_run_n;
      retried     <= retried_n;
    end
  end

  // decode the next state
  logic running, dividing, closed;
  assign dividing = state_n == S_SEARCH || state_n == S_CHOOSE;
  assign closed   = state_n == S_CHECK || state_n == S_LOCKED;
  assign running  = dividing || closed || state_n == S_HANDOVER;

  // Outputs to the analog are flops decoded from the next state, so that no decode
  // glitch can pulse an enable or a reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_bias  <= 1'b0;
      en_vco   <= 1'b0;
      hold     <= 1'b1;
      div_rstb <= 1'b0;
      pfd_rstb <= 1'b0;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      en_bias  <= state_n != S_RESET;
      en_vco   <= running;
      hold     <= !(closed || (state_n == S_HANDOVER && timer_n >= PUMP_RELEASE));
      div_rstb <= dividing || closed || (state_n == S_HANDOVER && timer_n >= DIV_RELEASE);
      pfd_rstb <= closed || (state_n == S_HANDOVER && timer_n >= PFD_RELEASE);
      lock     <= state_n == S_LOCKED;
      cal_fail <= state_n == S_CAL_FAIL;
    end
  end

endmodule
