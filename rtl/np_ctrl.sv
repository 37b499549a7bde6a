// Comparator offset trim and column-pair selection for the nanoprint-id array.
`timescale 1ns / 1ps

module np_ctrl #(
    parameter int M = 10  // margin move in trim steps, 1 to 15
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       eval,
    input  logic [2:0] pair,
    input  logic       dout,
    input  logic [1:0] margin,
    output logic       ready,
    output logic       sat,
    output logic [4:0] trim,
    output logic [7:0] sel_a,
    output logic [7:0] sel_b,
    output logic [3:0] trim_p,
    output logic [3:0] trim_n,
    output logic       clip
);

  if (M < 1 || M > 15) begin : m_range
    $error("np_ctrl: M must lie between 1 and 15");
  end

  localparam logic [2:0] SETTLE_EDGES = 3'd3;
  localparam logic [2:0] VOTES = 3'd7;
  localparam logic [2:0] PAIR_HOLD = 3'd7;
  localparam logic [7:0] BITLINE_0 = 8'b0000_0001;
  localparam logic [1:0] MARGIN_UP = 2'b01;
  localparam logic [1:0] MARGIN_DOWN = 2'b10;
  localparam logic signed [5:0] MOVE = 6'(M);
  localparam logic signed [5:0] FULL_SCALE = 6'sd15;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SIGN,
    SEARCH,
    DONE
  } state_t;

  // EVAL CAPTURE
  // The host moves eval just after the falling edge, so it is sampled on the
  // rising edge instead. Nothing else in this module reads the raw input.
  logic eval_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) eval_q <= 1'b0;
    else eval_q <= eval;

  // STATE
  state_t     state, state_next;
  logic [2:0] count, count_next;  // edges in the current step
  logic [2:0] ones, ones_next;  // votes of 1 in the current step
  logic [3:0] probe, probe_next;  // magnitude bit under test
  logic       sign, sign_next;
  logic [3:0] magnitude, magnitude_next;
  logic       ready_next, sat_next;
  logic [7:0] sel_a_next, sel_b_next;
  logic [3:0] trim_p_next, trim_n_next;
  logic       clip_next;

  logic       majority;
  logic       last_vote;

  // The seventh vote is the one on dout at this edge, so it is added here
  // rather than waiting for it to land in the ones counter.
  assign majority  = ({1'b0, ones} + {3'b000, dout}) >= 4'd4;
  assign last_vote = count == VOTES - 3'd1;

  // MARGIN MOVE
  // The signed code is +magnitude with sign 1 (trim_p) and -magnitude with
  // sign 0 (trim_n). Only trim_p and trim_n carry the moved code, and trim
  // keeps the calibrated one.
  logic signed [5:0] code, shifted, moved;
  logic              clipped;

  always_comb begin
    code    = sign ? $signed({2'b00, magnitude}) : -$signed({2'b00, magnitude});
    shifted = margin == MARGIN_DOWN ? code - MOVE : code + MOVE;
    clipped = shifted > FULL_SCALE || shifted < -FULL_SCALE;
    if (shifted > FULL_SCALE) moved = FULL_SCALE;
    else if (shifted < -FULL_SCALE) moved = -FULL_SCALE;
    else moved = shifted;
  end

  // NEXT STATE
  always_comb begin
    state_next     = state;
    count_next     = count;
    ones_next      = ones;
    probe_next     = probe;
    sign_next      = sign;
    magnitude_next = magnitude;
    ready_next     = ready;
    sat_next       = sat;
    sel_a_next     = sel_a;
    sel_b_next     = sel_b;

    if (!en) begin
      state_next     = IDLE;
      count_next     = '0;
      ones_next      = '0;
      probe_next     = '0;
      sign_next      = 1'b0;
      magnitude_next = '0;
      ready_next     = 1'b0;
      sat_next       = 1'b0;
      sel_a_next     = BITLINE_0;
      sel_b_next     = BITLINE_0;
    end else begin
      case (state)
        IDLE: begin
          state_next = SETTLE;
          count_next = '0;
        end

        SETTLE: begin
          if (!eval_q) count_next = '0;
          else if (count == SETTLE_EDGES - 3'd1) begin
            state_next = SIGN;
            count_next = '0;
            ones_next  = '0;
          end else count_next = count + 3'd1;
        end

        SIGN, SEARCH: begin
          if (!eval_q) begin
            // challenge removed, start over from code 0
            state_next     = SETTLE;
            count_next     = '0;
            ones_next      = '0;
            probe_next     = '0;
            sign_next      = 1'b0;
            magnitude_next = '0;
          end else if (!last_vote) begin
            count_next = count + 3'd1;
            ones_next  = ones + {2'b00, dout};
          end else begin
            count_next = '0;
            ones_next  = '0;
            if (state == SIGN) begin
              state_next     = SEARCH;
              sign_next      = majority;
              probe_next     = 4'b1000;
              magnitude_next = 4'b1000;
            end else begin
              if (majority != sign) magnitude_next = magnitude & ~probe;
              probe_next = probe >> 1;
              if (probe == 4'b0001) begin
                state_next = DONE;
                ready_next = 1'b1;
                sat_next   = magnitude_next == 4'hF;
              end else magnitude_next = magnitude_next | (probe >> 1);
            end
          end
        end

        DONE: begin
          if (pair != PAIR_HOLD) begin
            sel_a_next = BITLINE_0 << pair;
            sel_b_next = BITLINE_0 << (pair + 3'd1);
          end
        end

        default: state_next = IDLE;
      endcase
    end

    // trim lines, moved only for a margin read after ready
    trim_p_next = sign_next ? magnitude_next : 4'h0;
    trim_n_next = sign_next ? 4'h0 : magnitude_next;
    clip_next   = 1'b0;
    if (en && state == DONE && (margin == MARGIN_UP || margin == MARGIN_DOWN)) begin
      trim_p_next = moved > 0 ? 4'(moved) : 4'h0;
      trim_n_next = moved < 0 ? 4'(-moved) : 4'h0;
      clip_next   = clipped;
    end
  end

  // REGISTERS
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      ones      <= '0;
      probe     <= '0;
      sign      <= 1'b0;
      magnitude <= '0;
      ready     <= 1'b0;
      sat       <= 1'b0;
      sel_a     <= BITLINE_0;
      sel_b     <= BITLINE_0;
      trim_p    <= '0;
      trim_n    <= '0;
      clip      <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      ones      <= ones_next;
      probe     <= probe_next;
      sign      <= sign_next;
      magnitude <= magnitude_next;
      ready     <= ready_next;
      sat       <= sat_next;
      sel_a     <= sel_a_next;
      sel_b     <= sel_b_next;
      trim_p    <= trim_p_next;
      trim_n    <= trim_n_next;
      clip      <= clip_next;
    end

  assign trim = {sign, magnitude};

endmodule
