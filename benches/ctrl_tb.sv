// Self-checking bench of np_ctrl driving the array and comparator model.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int READY_EDGES = 38;
  localparam int FIRST_VOTE_EDGE = 4;  // the first sign vote, after three settle edges
  localparam int VOTES = 7;
  localparam int DECISIONS = 5;  // sign and four magnitude bits
  // the cases of the MAIN block below; benches/ctrl.py refuses a run that printed another number of case lines
  localparam int CASES = 24;
  localparam int EDGE_LIMIT = 3000;
  localparam int HOST_DELAY_NS = 5;
  localparam logic [7:0] BITLINE_0 = 8'b0000_0001;
  // A read closer than this to the flip point fails as uncheckable, so no expected bit hangs on a
  // rounding detail of the model.
  localparam real MARGIN_MV = 5.0;

  // HOST SIGNALS
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        eval = 1'b0;
  logic [15:0] psel = '0;
  logic [15:0] nsel_n = '1;
  logic [ 2:0] pair_host = 3'd7;
  logic [ 2:0] pair_late = 3'd7;
  logic [ 2:0] pair;
  bit          slip = 1'b0;

  // CONTROLLER OUTPUTS
  logic        comparator_dout;
  logic        dout;
  logic        ready;
  logic        sat;
  logic [ 4:0] trim;
  logic [ 7:0] sel_a;
  logic [ 7:0] sel_b;
  logic [ 3:0] trim_p;
  logic [ 3:0] trim_n;

  always #50 clk = ~clk;

  np_ctrl dut (
      .clk   (clk),
      .rst_n (rst_n),
      .en    (en),
      .eval  (eval),
      .pair  (pair),
      .dout  (dout),
      .ready (ready),
      .sat   (sat),
      .trim  (trim),
      .sel_a (sel_a),
      .sel_b (sel_b),
      .trim_p(trim_p),
      .trim_n(trim_n)
  );

  np_model dut_model (
      .clk   (clk),
      .eval  (eval),
      .psel  (psel),
      .nsel_n(nsel_n),
      .sel_a (sel_a),
      .sel_b (sel_b),
      .trim_p(trim_p),
      .trim_n(trim_n),
      .dout  (comparator_dout)
  );

  // WRONG HOST
  // With slip set, every pair reaches the controller one cycle after the host meant it.
  always @(posedge clk) begin : pair_delay
    logic [2:0] held;
    held = pair_host;
    #(HOST_DELAY_NS) pair_late = held;
  end

  assign pair = slip ? pair_late : pair_host;

  // BOOKKEEPING
  int    falls = 0;
  int    failures = 0;
  int    cases_run = 0;
  int    case_failures = 0;
  string case_name = "";
  string case_reason = "";
  int    p_row = -1;
  int    n_row = -1;

  always @(negedge clk) falls++;

  task automatic fail(input string reason);
    failures++;
    if (case_reason == "") case_reason = reason;
    $display("  failed at edge %0d: %s", falls, reason);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = failures;
    case_reason = "";
  endtask

  task automatic end_case();
    cases_run++;
    if (failures == case_failures) $display("case %s: pass", case_name);
    else $display("case %s: FAIL (%s)", case_name, case_reason);
    case_name = "";
  endtask

  task automatic finish_run();
    if (cases_run != CASES) fail($sformatf("%0d cases ran, the bench declares %0d", cases_run, CASES));
    $display("failures = %0d", failures);
    $finish;
  endtask

  // The limit counts clock edges, so a hung handshake ends the run at the same point on any machine.
  always @(negedge clk)
    if (falls > EDGE_LIMIT) begin
      fail($sformatf("timeout after %0d falling edges", EDGE_LIMIT));
      if (case_name != "") end_case();
      finish_run();
    end

  // DISTURBED VOTES
  // The model has no noise, so every vote of a decision agrees. A stressed calibration inverts the last
  // inverted_votes of the 7 votes of each decision, and only a controller that takes the majority of all 7
  // still ends on the right code. The inversion is formed at the rising edge and moves HOST_DELAY_NS after it,
  // while clk is high, so dout still changes only in the high phase and holds through the low phase, as the
  // comparator's does. The controller and the host read the same dout.
  int   inverted_votes = 0;
  int   stress_capture = -1;  // falling edge that captured en in a stressed calibration, -1 for none
  int   inversions = 0;
  logic invert = 1'b0;

  assign dout = comparator_dout ^ invert;

  always @(posedge clk) begin : disturbance
    int   decision_edge;
    logic value;
    // the evaluation that starts at this rising edge is taken at the next falling edge
    decision_edge = falls + 1 - stress_capture;
    value = stress_capture >= 0 && decision_edge >= FIRST_VOTE_EDGE && decision_edge <= READY_EDGES
        && (decision_edge - FIRST_VOTE_EDGE) % VOTES >= VOTES - inverted_votes;
    if (value) inversions++;
    #(HOST_DELAY_NS) invert = value;
  end

  // HOST ACTIONS
  task automatic after_rise();
    @(posedge clk);
    #(HOST_DELAY_NS);
  endtask

  task automatic after_fall();
    @(negedge clk);
    #(HOST_DELAY_NS);
  endtask

  task automatic next_fall();
    @(negedge clk);
    #1;
  endtask

  task automatic apply_challenge(input int p, input int n);
    p_row  = p;
    n_row  = n;
    psel   = 16'd1 << p;
    nsel_n = ~(16'd1 << n);
    eval   = 1'b1;
  endtask

  task automatic remove_challenge();
    eval   = 1'b0;
    psel   = '0;
    nsel_n = '1;
  endtask

  // EXPECTED RESPONSE
  function automatic real flip_mv(input logic [4:0] code);
    if (code[4] && code[3:0] != 0) return dut_model.offset_mv + dut_model.trim_p_mv[code[3:0]];
    return dut_model.offset_mv + dut_model.trim_n_mv[code[4] ? 4'd0 : code[3:0]];
  endfunction

  // Both muxes sit on bitline 0 during the search, so every vote compares 0 mV with the flip point.
  function automatic logic [4:0] expected_code();
    logic       sign;
    logic [3:0] magnitude;
    logic [3:0] trial;
    sign = 0.0 > flip_mv(5'd0);
    magnitude = 4'd0;
    for (int index = 3; index >= 0; index--) begin
      trial = magnitude | (4'd1 << index);
      if ((0.0 > flip_mv({sign, trial})) == sign) magnitude = trial;
    end
    return {sign, magnitude};
  endfunction

  task automatic expect_bit(input int k, output logic value);
    real difference, flip;
    dut_model.set_challenge(p_row, n_row);
    difference = (dut_model.bitline(k) - dut_model.bitline(k + 1)) * 1e3;
    flip = flip_mv(expected_code());
    value = difference > flip;
    if (difference - flip < MARGIN_MV && flip - difference < MARGIN_MV)
      fail($sformatf("pair %0d is %0.2f mV from the flip point, too close to check", k, difference - flip));
  endtask

  // CHECKS
  task automatic check_known(input string where);
    if ($isunknown({ready, sat, trim, sel_a, sel_b, trim_p, trim_n}))
      fail($sformatf("%s: unknown output bit (ready %b sat %b trim %b sel %b %b trim_p %b trim_n %b)", where, ready,
                     sat, trim, sel_a, sel_b, trim_p, trim_n));
  endtask

  task automatic check_idle(input string where);
    check_known(where);
    if (ready !== 1'b0 || sat !== 1'b0 || trim !== 5'd0 || trim_p !== 4'd0 || trim_n !== 4'd0)
      fail($sformatf("%s: not idle (ready %b sat %b trim %b)", where, ready, sat, trim));
    if (sel_a !== BITLINE_0 || sel_b !== BITLINE_0)
      fail($sformatf("%s: muxes not on bitline 0 (%b %b)", where, sel_a, sel_b));
  endtask

  task automatic check_sides();
    if (trim_p !== (trim[4] ? trim[3:0] : 4'h0) || trim_n !== (trim[4] ? 4'h0 : trim[3:0]))
      fail($sformatf("trim_p %b and trim_n %b do not follow trim %b", trim_p, trim_n, trim));
  endtask

  task automatic check_code();
    logic [4:0] expected;
    expected = expected_code();
    $display("  offset %0.3f mV: trim %b sat %b trim_p %0d trim_n %0d, expected trim %b", dut_model.offset_mv, trim,
             sat, trim_p, trim_n, expected);
    if (ready !== 1'b1) fail("ready low after the search");
    if (trim !== expected) fail($sformatf("trim %b, expected %b", trim, expected));
    if (sat !== (expected[3:0] == 4'hF)) fail($sformatf("sat %b with trim %b", sat, expected));
    check_sides();
  endtask

  // every edge up to ready
  task automatic follow_search(input int start_edge);
    int edge_index;
    bit early;
    early = 1'b0;
    edge_index = falls - start_edge;
    while (edge_index < READY_EDGES) begin
      next_fall();
      edge_index = falls - start_edge;
      check_known($sformatf("edge %0d of the search", edge_index));
      if (edge_index < READY_EDGES && ready === 1'b1 && !early) begin
        early = 1'b1;
        fail($sformatf("ready at edge %0d of the search, expected %0d", edge_index, READY_EDGES));
      end
      if (edge_index == READY_EDGES && ready !== 1'b1)
        fail($sformatf("ready %b at edge %0d of the search", ready, READY_EDGES));
      if (edge_index < READY_EDGES && sat !== 1'b0) fail("sat before ready");
      if (sel_a !== BITLINE_0 || sel_b !== BITLINE_0)
        fail($sformatf("muxes left bitline 0 during the search (%b %b)", sel_a, sel_b));
      check_sides();
    end
  endtask

  task automatic calibrate(input real offset_mv);
    int capture_edge;
    dut_model.offset_mv = offset_mv;
    after_rise();
    en = 1'b1;
    next_fall();
    capture_edge = falls;
    if (inverted_votes > 0) begin
      stress_capture = capture_edge;
      inversions = 0;
    end
    follow_search(capture_edge);
    check_code();
    if (inverted_votes > 0) begin
      stress_capture = -1;
      if (inversions != DECISIONS * inverted_votes)
        fail($sformatf("%0d votes inverted, planned %0d", inversions, DECISIONS * inverted_votes));
    end
  endtask

  task automatic disable_ctrl();
    after_rise();
    en = 1'b0;
    pair_host = 3'd7;
    next_fall();
    check_idle("en low");
  endtask

  // One pair a cycle from a string of digits. The decision taken at a falling edge belongs to the pair
  // presented one cycle earlier; a trailing pair 7 collects the last decision.
  task automatic read_burst(input string pairs, input bit count_failures, output int mismatches);
    int   presented, previous;
    logic taken, expected;
    mismatches = 0;
    previous = -1;
    for (int i = 0; i <= pairs.len(); i++) begin
      presented = i < pairs.len() ? pairs[i] - "0" : 7;
      after_rise();
      pair_host = presented[2:0];
      @(negedge clk);
      taken = dout;
      if (previous >= 0) begin
        expect_bit(previous, expected);
        if (taken !== expected) begin
          mismatches++;
          if (count_failures) fail($sformatf("pair %0d read %b, expected %b", previous, taken, expected));
        end
      end
      #1;
      if (presented != 7) previous = presented;
      if (!slip && previous >= 0 && (sel_a !== BITLINE_0 << previous || sel_b !== BITLINE_0 << (previous + 1)))
        fail($sformatf("pair %0d selects %b %b", previous, sel_a, sel_b));
    end
  endtask

  task automatic check_both_values();
    int ones;
    logic value;
    ones = 0;
    for (int k = 0; k < 7; k++) begin
      expect_bit(k, value);
      ones += value;
    end
    if (ones == 0 || ones == 7) fail($sformatf("challenge %0d, %0d gives %0d ones of 7", p_row, n_row, ones));
  endtask

  // CASES
  task automatic run_reset();
    begin_case("reset_idle");
    rst_n = 1'b0;
    repeat (2) next_fall();
    check_idle("reset asserted");
    after_rise();
    rst_n = 1'b1;
    repeat (2) next_fall();
    check_idle("reset released");
    end_case();
  endtask

  task automatic run_offset(input string name, input real offset_mv);
    begin_case(name);
    calibrate(offset_mv);
    disable_ctrl();
    end_case();
  endtask

  // The last votes of every decision inverted: the majority still gives the code of the undisturbed
  // comparator, and a controller that takes the last vote alone ends on the other sign.
  task automatic run_stressed(input string name, input real offset_mv, input int last_votes);
    begin_case(name);
    inverted_votes = last_votes;
    calibrate(offset_mv);
    inverted_votes = 0;
    disable_ctrl();
    end_case();
  endtask

  task automatic run_ready_edge();
    int capture_edge, rose;
    logic at_edge[40];
    begin_case("ready_on_edge_38");
    dut_model.offset_mv = -11.3;
    after_rise();
    en = 1'b1;
    next_fall();
    capture_edge = falls;
    rose = -1;
    for (int index = 1; index <= 39; index++) begin
      next_fall();
      at_edge[index] = ready;
      if (rose < 0 && ready === 1'b1) rose = falls - capture_edge;
    end
    $display("  ready rose at edge %0d after the capture of en", rose);
    if (at_edge[37] !== 1'b0) fail($sformatf("ready %b at edge 37", at_edge[37]));
    if (at_edge[38] !== 1'b1) fail($sformatf("ready %b at edge 38", at_edge[38]));
    if (at_edge[39] !== 1'b1) fail($sformatf("ready %b at edge 39", at_edge[39]));
    if (rose != READY_EDGES) fail($sformatf("ready rose at edge %0d, expected %0d", rose, READY_EDGES));
    check_code();
    disable_ctrl();
    end_case();
  endtask

  task automatic run_en_before_eval();
    int eval_edge;
    begin_case("en_before_eval");
    after_fall();
    eval = 1'b0;
    dut_model.offset_mv = -3.3;
    after_rise();
    en = 1'b1;
    repeat (6) begin
      next_fall();
      check_known("waiting for eval");
      if (ready !== 1'b0 || trim !== 5'd0) fail($sformatf("search ran without eval (ready %b trim %b)", ready, trim));
    end
    after_fall();
    eval = 1'b1;
    eval_edge = falls;
    follow_search(eval_edge);
    check_code();
    disable_ctrl();
    end_case();
  endtask

  task automatic run_eval_drop();
    int capture_edge, drop_edge, return_edge;
    begin_case("eval_drop_restart");
    dut_model.offset_mv = 5.0;
    after_rise();
    en = 1'b1;
    next_fall();
    capture_edge = falls;
    while (falls < capture_edge + 20) begin
      next_fall();
      if (ready !== 1'b0) fail("ready before the end of the search");
    end
    if (trim[3:0] === 4'd0) fail("search not under way when eval drops");

    // eval low for four edges
    after_fall();
    eval = 1'b0;
    drop_edge = falls;
    dut_model.offset_mv = -7.7;
    repeat (4) begin
      next_fall();
      check_known("eval low");
      if (ready !== 1'b0 || trim !== 5'd0 || trim_p !== 4'd0 || trim_n !== 4'd0)
        fail($sformatf("code not cleared %0d edges after eval dropped (trim %b)", falls - drop_edge, trim));
    end
    after_fall();
    eval = 1'b1;
    return_edge = falls;
    follow_search(return_edge);
    check_code();
    disable_ctrl();
    end_case();
  endtask

  task automatic run_late_challenge();
    int eval_edge, mismatches;
    begin_case("late_challenge");
    after_fall();
    remove_challenge();
    dut_model.offset_mv = 1.7;
    after_rise();
    en = 1'b1;
    repeat (5) begin
      next_fall();
      check_known("waiting for the challenge");
      if (ready !== 1'b0 || trim !== 5'd0) fail($sformatf("search ran without a challenge (trim %b)", trim));
    end
    after_fall();
    apply_challenge(12, 4);
    eval_edge = falls;
    follow_search(eval_edge);
    check_code();
    check_both_values();
    read_burst("0123456", 1'b1, mismatches);
    disable_ctrl();
    end_case();
  endtask

  task automatic run_reads();
    int mismatches, up, down;
    logic value, other, taken;
    logic [6:0] held;

    begin_case("read_ascending");
    after_fall();
    apply_challenge(3, 9);
    calibrate(2.3);
    check_both_values();
    read_burst("0123456", 1'b1, mismatches);
    end_case();

    begin_case("read_descending");
    read_burst("6543210", 1'b1, mismatches);
    end_case();

    // pair 7 after pairs 3 and 4
    begin_case("pair_7_holds");
    expect_bit(3, other);
    expect_bit(4, value);
    if (value === other) fail("pairs 3 and 4 give the same bit, a hold cannot be told from a move");
    read_burst("34", 1'b1, mismatches);
    repeat (5) begin
      after_rise();
      pair_host = 3'd7;
      @(negedge clk);
      taken = dout;
      #1;
      if (taken !== value) fail($sformatf("pair 7 read %b after pair 4, expected %b", taken, value));
      if (sel_a !== 8'b0001_0000 || sel_b !== 8'b0010_0000)
        fail($sformatf("pair 7 moved the muxes to %b %b", sel_a, sel_b));
    end
    end_case();

    // host one cycle late
    begin_case("pair_slip_detected");
    slip = 1'b1;
    read_burst("0123456", 1'b0, up);
    read_burst("6543210", 1'b0, down);
    slip = 1'b0;
    $display("  slipped reads: %0d of 7 ascending and %0d of 7 descending mismatched", up, down);
    if (up == 0 || down == 0) fail("the read check missed a one-cycle slip of pair");
    end_case();

    begin_case("code_holds_without_eval");
    held = {ready, sat, trim};
    after_fall();
    eval = 1'b0;
    repeat (5) begin
      next_fall();
      if ({ready, sat, trim} !== held)
        fail($sformatf("ready %b sat %b trim %b became %b %b %b with eval low", held[6], held[5], held[4:0], ready,
                       sat, trim));
      check_sides();
    end
    after_fall();
    eval = 1'b1;
    disable_ctrl();
    end_case();
  endtask

  // MAIN
  initial begin
    string path;

    if (!$value$plusargs("model=%s", path)) begin
      fail("no model parameters, +model=FILE is required");
      finish_run();
    end
    dut_model.load(path);

    run_reset();
    after_fall();
    apply_challenge(3, 9);

    run_offset("offset_positive", 4.1);
    run_offset("offset_negative", -6.2);
    run_offset("offset_zero", 0.0);
    run_offset("offset_one_step_positive", 0.9);
    run_offset("offset_one_step_negative", -0.9);
    run_offset("offset_below_full_scale", 13.0);
    run_offset("offset_beyond_full_scale_positive", 20.0);
    run_offset("offset_beyond_full_scale_negative", -20.0);

    run_stressed("last_3_votes_inverted_positive", 4.1, 3);
    run_stressed("last_3_votes_inverted_negative", -6.2, 3);
    run_stressed("last_3_votes_inverted_beyond_full_scale_positive", 20.0, 3);
    run_stressed("last_3_votes_inverted_beyond_full_scale_negative", -20.0, 3);
    run_stressed("last_vote_inverted_positive", 4.1, 1);
    run_stressed("last_vote_inverted_negative", -6.2, 1);

    run_ready_edge();
    run_en_before_eval();
    run_eval_drop();
    run_late_challenge();
    run_reads();

    finish_run();
  end

endmodule
