module sequencer #(
  parameter int unsigned BIAS_CYCLES = 32,
  parameter int unsigned PRESET_CYCLES = 48,
  parameter int unsigned AMPLITUDE_WAIT_CYCLES = 96,
  parameter int unsigned RAIL_CYCLES = 32,
  parameter int unsigned LOCK_TIMER_CYCLES = 375
) (
  input  logic       clock,
  input  logic       rst_n,
  input  logic       start,
  input  logic       ratio_write,
  input  logic       band_force,
  input  logic       sleep,
  input  logic       restarted,
  input  logic       search_busy,
  input  logic       search_done,
  input  logic       qualified,
  input  logic       lol,
  input  logic       hi,
  input  logic       lo,
  output logic [2:0] state,
  output logic       bias_en,
  output logic       osc_en,
  output logic       arm,
  output logic       div_en,
  output logic       pump_en,
  output logic       preset,
  output logic       hold,
  output logic       locked,
  output logic       search_start,
  output logic       step_up,
  output logic       step_down,
  output logic       lock_enable,
  output logic       after_wake,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lol_seen
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] START = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] LOCKING = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] STANDBY = 3'd6;
  localparam logic [2:0] WAKE = 3'd7;

  localparam int unsigned START_CYCLES = PRESET_CYCLES + AMPLITUDE_WAIT_CYCLES;

  logic [2:0] state_next;
  logic [8:0] timer, timer_next;
  logic [5:0] rail_run, rail_run_next;
  logic armed, armed_next;
  logic aligning, aligning_next;
  logic retried, retried_next;
  logic stepped, stepped_next;
  logic after_wake_next;
  logic cal_done_next, cal_fail_next, lol_seen_next;
  logic search_start_next, step_up_next, step_down_next;
  logic rail, rail_high;
  logic presetting, pumping;

  assign rail = hi || lo;
  assign presetting = state_next == START || state_next == SEARCH;
  assign pumping = state_next == LOCKING || state_next == LOCKED;

  // next state
  always_comb begin
    state_next = state;
    timer_next = timer + 9'd1;
    rail_run_next = '0;
    armed_next = armed;
    aligning_next = 1'b0;
    retried_next = retried;
    stepped_next = stepped;
    after_wake_next = after_wake;
    cal_done_next = cal_done;
    cal_fail_next = cal_fail;
    lol_seen_next = lol_seen;
    search_start_next = 1'b0;
    step_up_next = 1'b0;
    step_down_next = 1'b0;

    if (start)
      lol_seen_next = 1'b0;

    case (state)
      IDLE:
        if (start && !sleep) begin
          state_next = BIAS;
          timer_next = '0;
          retried_next = 1'b0;
          cal_fail_next = 1'b0;
        end

      BIAS:
        if (sleep) begin
          state_next = STANDBY;
        end else if (timer == 9'(BIAS_CYCLES - 1)) begin
          state_next = START;
          timer_next = '0;
          armed_next = 1'b1;
        end

      START:
        if (sleep) begin
          state_next = STANDBY;
        end else if (ratio_write) begin
          timer_next = '0;
        end else if (timer == 9'(START_CYCLES - 1)) begin
          state_next = SEARCH;
          search_start_next = !band_force;
        end

      SEARCH:
        if (sleep) begin
          state_next = STANDBY;
        end else if (ratio_write) begin
          state_next = START;
          timer_next = '0;
        end else if (aligning) begin
          state_next = LOCKING;
          timer_next = '0;
          stepped_next = 1'b0;
          after_wake_next = 1'b0;
        end else if (search_done || (!search_busy && !search_start && band_force)) begin
          // divider held for one cycle, then released on the edge that enables the pump
          aligning_next = 1'b1;
        end

      LOCKING, LOCKED:
        if (sleep) begin
          state_next = STANDBY;
        end else if (ratio_write || lol) begin
          state_next = START;
          timer_next = '0;
          cal_done_next = 1'b0;
          retried_next = 1'b0;
          lol_seen_next = lol_seen || lol;
        end else if (state == LOCKED) begin
          timer_next = timer;
        end else if (qualified) begin
          state_next = LOCKED;
          cal_done_next = 1'b1;
        end else begin
          // a rail flag held for RAIL_CYCLES steps the band once, and the lock timer restarts
          if (rail && rail_run != '0 && hi != rail_high)
            rail_run_next = 6'd1;
          else if (rail)
            rail_run_next = rail_run == 6'(RAIL_CYCLES) ? rail_run : rail_run + 6'd1;
          if (rail_run_next == 6'(RAIL_CYCLES) && !stepped && !band_force) begin
            stepped_next = 1'b1;
            step_up_next = hi;
            step_down_next = !hi;
            timer_next = '0;
          end else if (timer == 9'(LOCK_TIMER_CYCLES - 1)) begin
            timer_next = '0;
            if (retried) begin
              state_next = IDLE;
              cal_fail_next = 1'b1;
            end else begin
              state_next = START;
              retried_next = 1'b1;
            end
          end
        end

      STANDBY: begin
        if (ratio_write)
          cal_done_next = 1'b0;
        if (!sleep) begin
          // a standby before calibration ends reruns the cold sequence
          state_next = cal_done ? WAKE : BIAS;
          timer_next = '0;
          retried_next = 1'b0;
        end
      end

      default:
        if (sleep) begin
          state_next = STANDBY;
        end else if (ratio_write) begin
          state_next = START;
          timer_next = '0;
          cal_done_next = 1'b0;
          retried_next = 1'b0;
        end else if (restarted) begin
          state_next = LOCKING;
          timer_next = '0;
          stepped_next = 1'b0;
          after_wake_next = 1'b1;
        end
    endcase

    if (state_next == START && state != START)
      armed_next = 1'b1;
  end

  // registered outputs, decoded from the next state
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      rail_run <= '0;
      rail_high <= 1'b0;
      armed <= 1'b0;
      aligning <= 1'b0;
      retried <= 1'b0;
      stepped <= 1'b0;
      after_wake <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      lol_seen <= 1'b0;
      search_start <= 1'b0;
      step_up <= 1'b0;
      step_down <= 1'b0;
      bias_en <= 1'b0;
      osc_en <= 1'b0;
      arm <= 1'b0;
      div_en <= 1'b0;
      pump_en <= 1'b0;
      preset <= 1'b0;
      hold <= 1'b0;
      locked <= 1'b0;
      lock_enable <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;
      rail_run <= rail_run_next;
      rail_high <= hi;
      armed <= armed_next;
      aligning <= aligning_next;
      retried <= retried_next;
      stepped <= stepped_next;
      after_wake <= after_wake_next;
      cal_done <= cal_done_next;
      cal_fail <= cal_fail_next;
      lol_seen <= lol_seen_next;
      search_start <= search_start_next;
      step_up <= step_up_next;
      step_down <= step_down_next;
      bias_en <= state_next != IDLE;
      osc_en <= presetting || pumping || state_next == WAKE;
      // arm stays high through standby and wake, so the amplitude pump's start latch stays set and the
      // ring restarts from the held vtail
      arm <= armed_next && state_next != IDLE && state_next != BIAS;
      div_en <= (state_next == SEARCH && !aligning_next) || pumping;
      pump_en <= pumping;
      preset <= presetting;
      hold <= state_next == STANDBY;
      locked <= state_next == LOCKED;
      lock_enable <= pumping;
    end

endmodule
