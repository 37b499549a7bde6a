// Self-checking bench of np_ctrl driving the array and comparator model.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int READY_EDGES = 38;
  localparam int FIRST_VOTE_EDGE = 4;  // the first sign vote, after three settle edges
  localparam int VOTES = 7;
  localparam int DECISIONS = 5;  // sign and four magnitude bits
  // the cases of the MAIN block below; benches/ctrl.py refuses a run that printed another number of case lines
  localparam int CASES = 34;
  localparam int EDGE_LIMIT = 3000;
  localparam int HOST_DELAY_NS = 5;
  localparam logic [7:0] BITLINE_0 = 8'b0000_0001;
  // A read closer than this to the flip point fails as uncheckable, so no expected bit hangs on a
  // rounding detail of the model.
  localparam real MARGIN_MV = 5.0;
  // With both muxes on one bitline the difference is exactly zero, and the flip point comes from the trim table
  // alone, so such a read needs only this distance.
  localparam real SAME_BITLINE_MV = 0.2;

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
  logic [ 1:0] margin = 2'b00;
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
  logic        clip;

  always #50 clk = ~clk;

  np_ctrl dut (
      .clk   (clk),
      .rst_n (rst_n),
      .en    (en),
      .eval  (eval),
      .pair  (pair),
      .dout  (dout),
      .margin(margin),
      .ready (ready),
      .sat   (sat),
      .trim  (trim),
      .sel_a (sel_a),
      .sel_b (sel_b),
      .trim_p(trim_p),
      .trim_n(trim_n),
      .clip  (clip)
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
  int    selected = -1;  // pair on the muxes after ready, -1 while both sit on bitline 0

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

  // SETTLING MARK
  // The model settles at once, while the macro needs one evaluation after a change of pair or code, where a trim
  // unit just switched off still weighs about 0.16 of a unit. With settling set after ready, an evaluation whose
  // selects or code changed at the falling edge before it gives dout x, so a read that takes it fails.
  bit          settling = 1'b0;
  logic        unsettled = 1'b0;
  int          unsettled_evaluations = 0;
  logic [23:0] evaluated_lines = '0;

  assign dout = unsettled ? 1'bx : comparator_dout ^ invert;

  always @(posedge clk) begin : settling_mark
    logic [23:0] lines;
    logic value;
    lines = {sel_a, sel_b, trim_p, trim_n};
    value = settling && ready === 1'b1 && lines !== evaluated_lines;
    evaluated_lines = lines;
    if (value) unsettled_evaluations++;
    #(HOST_DELAY_NS) unsettled = value;
  end

  // OUTPUT TIMING
  // Every output leaves a falling-edge flop, so none may move while clk is high and the comparator evaluates.
  always @(ready or sat or trim or sel_a or sel_b or trim_p or trim_n or clip)
    if (clk === 1'b1 && rst_n === 1'b1)
      fail($sformatf("outputs moved while clk was high (trim_p %b trim_n %b clip %b sel %b %b)", trim_p, trim_n, clip,
                     sel_a, sel_b));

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
    if ($isunknown({ready, sat, trim, sel_a, sel_b, trim_p, trim_n, clip}))
      fail($sformatf("%s: unknown output bit (ready %b sat %b trim %b sel %b %b trim_p %b trim_n %b clip %b)", where,
                     ready, sat, trim, sel_a, sel_b, trim_p, trim_n, clip));
  endtask

  task automatic check_idle(input string where);
    check_known(where);
    if (ready !== 1'b0 || sat !== 1'b0 || trim !== 5'd0 || trim_p !== 4'd0 || trim_n !== 4'd0 || clip !== 1'b0)
      fail($sformatf("%s: not idle (ready %b sat %b trim %b trim_p %b trim_n %b clip %b)", where, ready, sat, trim,
                     trim_p, trim_n, clip));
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
      if (clip !== 1'b0) fail($sformatf("clip %b at edge %0d of the search", clip, edge_index));
      if (sel_a !== BITLINE_0 || sel_b !== BITLINE_0)
        fail($sformatf("muxes left bitline 0 during the search (%b %b)", sel_a, sel_b));
      check_sides();
    end
  endtask

  task automatic calibrate(input real offset_mv);
    int capture_edge;
    dut_model.offset_mv = offset_mv;
    selected = -1;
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
    margin = 2'b00;
    next_fall();
    check_idle("en low");
    selected = -1;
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
      check_sides();
      if (clip !== 1'b0) fail($sformatf("clip %b in a plain read", clip));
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

  // MARGIN READS
  // Codes here are signed: +magnitude on trim_p with sign 1, -magnitude on trim_n with sign 0.
  function automatic int signed_code(input logic [4:0] code);
    return code[4] ? int'(code[3:0]) : -int'(code[3:0]);
  endfunction

  function automatic int moved_code(input int code, input logic [1:0] request);
    int moved;
    moved = code;
    if (request == 2'b01) moved = code + dut.M;
    if (request == 2'b10) moved = code - dut.M;
    if (moved > 15) return 15;
    if (moved < -15) return -15;
    return moved;
  endfunction

  function automatic bit clips(input int code, input logic [1:0] request);
    return (request == 2'b01 && code + dut.M > 15) || (request == 2'b10 && code - dut.M < -15);
  endfunction

  function automatic real flip_signed_mv(input int code);
    if (code > 0) return dut_model.offset_mv + dut_model.trim_p_mv[code];
    return dut_model.offset_mv + dut_model.trim_n_mv[-code];
  endfunction

  function automatic logic [1:0] request_of(input byte letter);
    if (letter == "u") return 2'b01;
    if (letter == "d") return 2'b10;
    if (letter == "s") return 2'b11;
    return 2'b00;
  endfunction

  // The comparator offset halfway between the flip points of code and its neighbour away from zero, so that
  // an undisturbed search ends on code and a read with both muxes on bitline 0 lies half a step from its flip.
  function automatic real offset_for_code(input int code);
    real near, far;
    if (code >= 0) begin
      near = dut_model.trim_p_mv[code];
      far = code < 15 ? dut_model.trim_p_mv[code+1] : 2.0 * dut_model.trim_p_mv[15] - dut_model.trim_p_mv[14];
    end else begin
      near = dut_model.trim_n_mv[-code];
      far = code > -15 ? dut_model.trim_n_mv[-code+1] : 2.0 * dut_model.trim_n_mv[15] - dut_model.trim_n_mv[14];
    end
    return -(near + far) / 2.0;
  endfunction

  task automatic calibrate_to(input int code);
    dut_model.offset_mv = offset_for_code(code);
    if (signed_code(expected_code()) != code)
      fail($sformatf("offset %0.3f mV gives code %0d, the case needs %0d", dut_model.offset_mv,
                     signed_code(expected_code()), code));
    calibrate(dut_model.offset_mv);
    $display("  calibrated code %0d, margin move M = %0d", signed_code(trim), dut.M);
  endtask

  // The code the comparator sees on trim_p and trim_n, and clip beside it.
  task automatic check_pins(input int code, input bit clipped, input string where);
    int seen;
    check_known(where);
    if (trim_p !== 4'd0 && trim_n !== 4'd0) fail($sformatf("%s: trim_p %b and trim_n %b both on", where, trim_p, trim_n));
    seen = trim_p !== 4'd0 ? int'(trim_p) : -int'(trim_n);
    if (seen != code) fail($sformatf("%s: code %0d on trim_p %b trim_n %b, expected %0d", where, seen, trim_p, trim_n, code));
    if (clip !== clipped) fail($sformatf("%s: clip %b, expected %b", where, clip, clipped));
  endtask

  task automatic check_selection(input int selection, input string where);
    logic [7:0] a, b;
    a = selection < 0 ? BITLINE_0 : BITLINE_0 << selection;
    b = selection < 0 ? BITLINE_0 : BITLINE_0 << (selection + 1);
    if (sel_a !== a || sel_b !== b) fail($sformatf("%s: selects %b %b, expected %b %b", where, sel_a, sel_b, a, b));
  endtask

  task automatic expect_read(input int selection, input int code, output logic value);
    real difference, flip, guard;
    difference = 0.0;
    guard = SAME_BITLINE_MV;
    if (selection >= 0) begin
      dut_model.set_challenge(p_row, n_row);
      difference = (dut_model.bitline(selection) - dut_model.bitline(selection + 1)) * 1e3;
      guard = MARGIN_MV;
    end
    flip = flip_signed_mv(code);
    value = difference > flip;
    if (difference - flip < guard && flip - difference < guard)
      fail($sformatf("read of selection %0d at code %0d is %0.2f mV from the flip point, too close to check", selection,
                     code, difference - flip));
  endtask

  // Two-cycle reads as the host makes them. Pair and margin are presented after R(n) and held for a second
  // cycle. The evaluation from R(n+1) is discarded, and the decision of the one from R(n+2) is taken at F(n+2)
  // with clip. A slot is a pair digit and a margin letter (p 00, u 01, d 10, s 11). A closing slot of pair 7
  // with margin 00 collects the last decision and returns the code.
  task automatic margin_burst(input string slots);
    int count, presented, selection, code, previous_selection, previous_code, calibrated;
    logic [1:0] request;
    bit clipped, previous_clipped;
    logic taken, taken_clip, value;
    if (slots.len() % 2 != 0) fail($sformatf("slot string '%s' has an odd length", slots));
    count = slots.len() / 2;
    calibrated = signed_code(expected_code());
    for (int i = 0; i <= count; i++) begin
      presented = i < count ? slots[2*i] - "0" : 7;
      request = i < count ? request_of(slots[2*i+1]) : 2'b00;
      selection = presented == 7 ? selected : presented;
      code = moved_code(calibrated, request);
      clipped = clips(calibrated, request);

      @(posedge clk);
      if (i > 0) check_pins(previous_code, previous_clipped, $sformatf("read evaluation of slot %0d", i - 1));
      #(HOST_DELAY_NS);
      pair_host = presented[2:0];
      margin = request;

      @(negedge clk);
      taken = dout;
      taken_clip = clip;
      if (i > 0) begin
        expect_read(previous_selection, previous_code, value);
        if (taken !== value)
          fail($sformatf("slot %0d (selection %0d, code %0d) read %b, expected %b", i - 1, previous_selection,
                         previous_code, taken, value));
        if (taken_clip !== previous_clipped)
          fail($sformatf("slot %0d took clip %b, expected %b", i - 1, taken_clip, previous_clipped));
      end
      #1;
      selected = selection;
      check_pins(code, clipped, $sformatf("slot %0d written", i));
      check_selection(selection, $sformatf("slot %0d", i));
      if (ready !== 1'b1 || trim !== expected_code()) fail($sformatf("slot %0d: ready %b trim %b", i, ready, trim));

      @(posedge clk);
      check_pins(code, clipped, $sformatf("discarded evaluation of slot %0d", i));
      @(negedge clk);
      #1;
      check_pins(code, clipped, $sformatf("slot %0d held", i));
      previous_selection = selection;
      previous_code = code;
      previous_clipped = clipped;
    end
  endtask

  // From the edge that raised ready, while the host holds pair and margin: the selection and the moved code
  // appear together at the next falling edge.
  task automatic check_first_move(input int selection, input logic [1:0] request);
    int calibrated;
    calibrated = signed_code(expected_code());
    check_pins(calibrated, 1'b0, "edge that raised ready");
    next_fall();
    selected = selection;
    check_pins(moved_code(calibrated, request), clips(calibrated, request), "first edge after ready");
    check_selection(selection, "first edge after ready");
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

  // MARGIN CASES
  // Reads with both muxes still on bitline 0 compare zero with the flip point, half a step from it at the
  // calibrated code: a plain read gives the sign, a read moved up gives 0 and one moved down gives 1.
  function automatic int near_full_scale();
    return dut.M >= 3 ? 13 : 16 - dut.M;
  endfunction

  task automatic start_margin_case(input string name);
    begin_case(name);
    settling = 1'b1;
    unsettled_evaluations = 0;
  endtask

  task automatic end_margin_case();
    disable_ctrl();
    settling = 1'b0;
    $display("  %0d evaluations marked unsettled", unsettled_evaluations);
    if (unsettled_evaluations == 0) fail("no evaluation was marked unsettled, the settling mark is not working");
    end_case();
  endtask

  task automatic run_margin_plain();
    int mismatches;
    start_margin_case("margin_plain");
    calibrate_to(5);
    margin_burst("7p7s0p1s2p2s7p3s");
    after_rise();
    margin = 2'b11;
    settling = 1'b0;
    read_burst("0123456", 1'b1, mismatches);
    settling = 1'b1;
    end_margin_case();
  endtask

  task automatic run_margin_up();
    start_margin_case("margin_up");
    calibrate_to(3);
    margin_burst("7p7u7p0u1u2p3u7u7p4u");
    disable_ctrl();
    calibrate_to(-(dut.M + 1) / 2);
    margin_burst("7u7p5u6u6p");
    end_margin_case();
  endtask

  task automatic run_margin_down();
    start_margin_case("margin_down");
    calibrate_to(-3);
    margin_burst("7p7d7p0d1d2p3d7d7p4d");
    disable_ctrl();
    calibrate_to((dut.M + 1) / 2);
    margin_burst("7d7p5d6d6p");
    end_margin_case();
  endtask

  // near full scale the move up clips and the move down does not, and the other way round below zero
  task automatic run_margin_clip_top();
    start_margin_case("margin_clip_top");
    calibrate_to(near_full_scale());
    margin_burst("0u0u1d2u7p3d3u7u");
    disable_ctrl();
    calibrate_to(15);
    margin_burst("4u4d5u");
    end_margin_case();
  endtask

  task automatic run_margin_clip_bottom();
    start_margin_case("margin_clip_bottom");
    calibrate_to(-near_full_scale());
    margin_burst("0d0d1u2d7p3u3d7d");
    disable_ctrl();
    calibrate_to(-15);
    margin_burst("4d4u5d");
    end_margin_case();
  endtask

  // a move that lands on full scale exactly, and one step further
  task automatic run_margin_boundary();
    start_margin_case("margin_full_scale_boundary");
    calibrate_to(15 - dut.M);
    margin_burst("0u1d");
    disable_ctrl();
    calibrate_to(16 - dut.M);
    margin_burst("0u1d");
    disable_ctrl();
    calibrate_to(dut.M - 15);
    margin_burst("0d1u");
    disable_ctrl();
    calibrate_to(dut.M - 16);
    margin_burst("0d1u");
    end_margin_case();
  endtask

  // The host changes margin at every rising edge of the search, then holds a request and a pair through
  // ready. Neither may touch the search, and both act at the first falling edge after ready.
  task automatic margin_through_search(input int code, input int held_pair, input logic [1:0] held);
    int capture_edge;
    logic [1:0] requests[4];
    requests = '{2'b01, 2'b10, 2'b11, 2'b00};
    dut_model.offset_mv = offset_for_code(code);
    selected = -1;
    after_rise();
    en = 1'b1;
    margin = 2'b01;
    pair_host = held_pair[2:0];
    next_fall();
    capture_edge = falls;
    fork
      follow_search(capture_edge);
      begin : host_requests
        int index;
        index = 0;
        while (falls < capture_edge + READY_EDGES - 1) begin
          after_rise();
          margin = requests[index % 4];
          index++;
        end
        after_rise();
        margin = held;
      end
    join
    check_code();
    check_first_move(held_pair == 7 ? -1 : held_pair, held);
  endtask

  task automatic run_margin_during_calibration();
    start_margin_case("margin_during_calibration");
    margin_through_search(4, 7, 2'b01);
    margin_burst("7u7p");
    disable_ctrl();
    margin_through_search(-6, 5, 2'b10);
    margin_burst("5d5p7d");
    end_margin_case();
  endtask

  // eval falls during the search while a margin request is held
  task automatic run_margin_eval_restart();
    int capture_edge, drop_edge, return_edge;
    start_margin_case("margin_eval_restart");
    dut_model.offset_mv = offset_for_code(9);
    selected = -1;
    after_rise();
    en = 1'b1;
    margin = 2'b01;
    next_fall();
    capture_edge = falls;
    while (falls < capture_edge + 20) begin
      next_fall();
      check_pins(signed_code(trim), 1'b0, "search with a margin request");
    end
    if (trim[3:0] === 4'd0) fail("search not under way when eval drops");

    after_fall();
    eval = 1'b0;
    drop_edge = falls;
    dut_model.offset_mv = offset_for_code(-7);
    repeat (4) begin
      after_rise();
      margin = margin == 2'b01 ? 2'b10 : 2'b01;
      next_fall();
      if (ready !== 1'b0) fail("ready with eval low");
      check_pins(0, 1'b0, $sformatf("%0d edges after eval dropped", falls - drop_edge));
    end
    after_fall();
    eval = 1'b1;
    return_edge = falls;
    follow_search(return_edge);
    check_code();
    check_first_move(-1, margin);
    margin_burst("7p0u7d1p");
    end_margin_case();
  endtask

  // en falls in the middle of a margin read, and rises again with the request still held
  task automatic run_margin_en_restart();
    int capture_edge;
    start_margin_case("margin_en_restart");
    calibrate_to(6);
    margin_burst("2p");
    after_rise();
    pair_host = 3'd2;
    margin = 2'b10;
    next_fall();
    check_pins(moved_code(6, 2'b10), clips(6, 2'b10), "margin read started");
    after_rise();
    en = 1'b0;
    repeat (3) begin
      next_fall();
      check_idle("en low with a margin request");
    end

    dut_model.offset_mv = offset_for_code(-11);
    after_rise();
    en = 1'b1;
    next_fall();
    capture_edge = falls;
    selected = -1;
    follow_search(capture_edge);
    check_code();
    check_first_move(2, 2'b10);
    margin_burst("2d2u7p");
    end_margin_case();
  endtask

  // rst_n falls while the comparator evaluates a clipped margin read
  task automatic run_margin_reset();
    int capture_edge;
    start_margin_case("margin_reset");
    calibrate_to(near_full_scale());
    margin_burst("1p");
    after_rise();
    pair_host = 3'd1;
    margin = 2'b01;
    next_fall();
    check_pins(15, 1'b1, "clipped margin read started");
    @(posedge clk);
    #20;
    rst_n = 1'b0;
    #1;
    check_idle("reset during a margin read");
    repeat (2) begin
      next_fall();
      check_idle("reset held with a margin request");
    end

    // en stays high, so the first falling edge after the release starts a new search
    after_rise();
    rst_n = 1'b1;
    next_fall();
    capture_edge = falls;
    selected = -1;
    check_known("first edge after reset");
    follow_search(capture_edge);
    check_code();
    check_first_move(1, 2'b01);
    margin_burst("1u1p");
    end_margin_case();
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

    run_margin_plain();
    run_margin_up();
    run_margin_down();
    run_margin_clip_top();
    run_margin_clip_bottom();
    run_margin_boundary();
    run_margin_during_calibration();
    run_margin_eval_restart();
    run_margin_en_restart();
    run_margin_reset();

    finish_run();
  end

endmodule
