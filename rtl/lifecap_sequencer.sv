`timescale 1ns / 1ps

module lifecap_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wake,
    input  logic        tm,
    input  logic        strobe,
    output logic        pd,
    output logic [15:0] sel,
    output logic        reset,
    output logic        sample,
    output logic        sample_wide,
    output logic        hold,
    output logic        ref_vref1,
    output logic        ref_vcm,
    output logic        valid,
    output logic        frame,
    output logic        busy
);

  typedef enum logic [2:0] {
    IDLE,
    WAKE,
    RUN,
    LAST,
    WAIT,
    HELD
  } state_t;

  localparam logic [3:0] WAKE_END = 4'd5;
  localparam logic [3:0] HALF_END = 4'd15;

  // input synchronisers
  logic wake_meta, wake_sync, wake_prev;
  logic tm_meta, tm_sync;
  logic strobe_meta, strobe_sync, strobe_prev;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta   <= 1'b0;
      wake_sync   <= 1'b0;
      wake_prev   <= 1'b0;
      tm_meta     <= 1'b0;
      tm_sync     <= 1'b0;
      strobe_meta <= 1'b0;
      strobe_sync <= 1'b0;
      strobe_prev <= 1'b0;
    end else begin
      wake_meta   <= wake;
      wake_sync   <= wake_meta;
      wake_prev   <= wake_sync;
      tm_meta     <= tm;
      tm_sync     <= tm_meta;
      strobe_meta <= strobe;
      strobe_sync <= strobe_meta;
      strobe_prev <= strobe_sync;
    end
  end

  wire wake_rise   = wake_sync & ~wake_prev;
  wire strobe_rise = strobe_sync & ~strobe_prev;

  // state
  state_t     state, state_next;
  logic [3:0] tick, tick_next;
  logic [4:0] half, half_next;
  logic       test, test_next;

  // The strobe window is delayed by the two synchroniser stages, so a strobe is judged by what
  // valid showed at the pin when it arrived and not by the state it finds two ticks later.
  logic open_q, open_meta, open_sync;
  wire  strobe_taken = strobe_rise & open_sync;

  always_comb begin
    state_next = state;
    tick_next  = tick;
    half_next  = half;
    test_next  = test;

    case (state)
      IDLE: begin
        tick_next = 4'd0;
        half_next = 5'd0;
        if (tm_sync) begin
          test_next  = 1'b1;
          state_next = WAKE;
        end else if (wake_rise) begin
          state_next = WAKE;
        end
      end

      WAKE: begin
        tick_next = tick + 4'd1;
        if (tick == WAKE_END) begin
          tick_next = 4'd0;
          if (test && !tm_sync) begin
            test_next  = 1'b0;
            state_next = IDLE;
          end else if (test) begin
            state_next = WAIT;
          end else if (tm_sync) begin
            test_next = 1'b1;
          end else begin
            state_next = RUN;
          end
        end
      end

      RUN: begin
        tick_next = tick + 4'd1;
        if (tick == HALF_END) begin
          tick_next = 4'd0;
          if (test && !tm_sync) begin
            test_next  = 1'b0;
            state_next = LAST;
          end else if (test) begin
            state_next = HELD;
          end else if (tm_sync) begin
            test_next  = 1'b1;
            half_next  = 5'd0;
            state_next = WAKE;
          end else if (half == 5'd31) begin
            state_next = LAST;
          end else begin
            half_next = half + 5'd1;
          end
        end
      end

      LAST: state_next = IDLE;

      WAIT: begin
        if (!tm_sync) begin
          test_next  = 1'b0;
          state_next = IDLE;
        end else if (strobe_taken) begin
          state_next = RUN;
        end
      end

      HELD: begin
        if (!tm_sync) begin
          test_next  = 1'b0;
          state_next = LAST;
        end else if (strobe_taken) begin
          half_next  = half + 5'd1;
          state_next = RUN;
        end
      end

      default: begin
        test_next  = 1'b0;
        state_next = IDLE;
      end
    endcase
  end

  // output decode of the next state
  wire in_half    = state_next == RUN;
  wire in_hold    = state_next == HELD || state_next == LAST;
  wire unit_on    = in_half || in_hold;
  wire ref_on     = in_half ? tick_next != 4'd0 : in_hold;
  wire valid_next = in_half ? tick_next == HALF_END : state_next == HELD;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      tick  <= 4'd0;
      half  <= 5'd0;
      test  <= 1'b0;
    end else begin
      state <= state_next;
      tick  <= tick_next;
      half  <= half_next;
      test  <= test_next;
    end
  end

  // Outside a half every sel is low, so top and bottom plates of every unit sit on vcm whatever
  // the phases. The phases rest with reset high, which keeps the feedback unit shorted and the
  // summing node driven, and with ref_vcm high, so the reference line does not float.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd          <= 1'b1;
      sel         <= 16'd0;
      reset       <= 1'b1;
      sample      <= 1'b0;
      sample_wide <= 1'b0;
      hold        <= 1'b0;
      ref_vref1   <= 1'b0;
      ref_vcm     <= 1'b1;
      valid       <= 1'b0;
      frame       <= 1'b0;
      busy        <= 1'b0;
      open_q      <= 1'b0;
      open_meta   <= 1'b0;
      open_sync   <= 1'b0;
    end else begin
      pd          <= state_next == IDLE;
      sel         <= unit_on ? 16'd1 << half_next[4:1] : 16'd0;
      reset       <= in_half ? tick_next >= 4'd1 && tick_next <= 4'd6 : !in_hold;
      sample      <= in_half && tick_next >= 4'd1 && tick_next <= 4'd7;
      sample_wide <= in_half && tick_next <= 4'd8;
      hold        <= in_half ? tick_next >= 4'd8 : in_hold;
      ref_vref1   <= ref_on && !half_next[0];
      ref_vcm     <= unit_on ? ref_on && half_next[0] : 1'b1;
      valid       <= valid_next;
      frame       <= (in_half || state_next == HELD) && half_next == 5'd0;
      busy        <= state_next != IDLE;
      open_q      <= valid_next || state_next == WAIT;
      open_meta   <= open_q;
      open_sync   <= open_meta;
    end
  end

endmodule
