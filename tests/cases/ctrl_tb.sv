`timescale 1ns / 1ps

module ctrl_tb;

  // HOST SIGNALS
  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       eval = 1'b0;
  logic [2:0] pair_host = 3'd7;
  logic [2:0] pair_late = 3'd7;
  logic [2:0] pair;
  logic [1:0] margin = 2'b00;
  logic       decision = 1'b0;
  logic       decision_late = 1'b0;
  logic       dout;

  logic       ready;
  logic       sat;
  logic [4:0] trim;
  logic [7:0] sel_a;
  logic [7:0] sel_b;
  logic [3:0] trim_p;
  logic [3:0] trim_n;
  logic       clip;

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

  // RUN OPTIONS
  string  scenario;
  bit     stress;  // invert votes 1 to 3 of every window
  bit     invert_last;  // invert votes 4 to 6, the last three, of every window
  bit     late_vote;  // feed the controller last cycle's decision
  bit     slip;  // present every pair one cycle late
  real    offset = 0.0;  // comparator offset in trim steps, positive favours input A
  real    level   [8];  // bitline levels in trim steps
  integer falls = 0;
  integer start_edge = -1000;
  integer errors = 0;
  integer read_errors = 0;

  always @(negedge clk) falls = falls + 1;

  // FAULT INJECTION
  always @(negedge clk) #1 decision_late = decision;

  always @(posedge clk) begin : pair_delay
    logic [2:0] held;
    held = pair_host;
    #3 pair_late = held;
  end

  assign dout = late_vote ? decision_late : decision;
  assign pair = slip ? pair_late : pair_host;

  // COMPARATOR MODEL
  function automatic integer column(input logic [7:0] sel);
    integer index;
    index = -1;
    if (!$isunknown(sel) && $countones(sel) == 1)
      for (int i = 0; i < 8; i++) if (sel[i]) index = i;
    return index;
  endfunction

  function automatic logic compare();
    integer a, b;
    real    difference;
    a = column(sel_a);
    b = column(sel_b);
    if (a < 0 || b < 0 || $isunknown({trim_p, trim_n})) return 1'bx;
    difference = level[a] - level[b] + offset - trim_p + trim_n;
    return difference > 0.0;
  endfunction

  // The decision is formed from the code present at the rising edge and then
  // held through the low phase, like the latch after the StrongARM stage.
  always @(posedge clk) begin : comparator
    logic   value;
    integer index;
    value = compare();
    index = falls + 1 - start_edge;
    if (stress && index >= 4 && index <= 38)
      if ((index - 4) % 7 >= 1 && (index - 4) % 7 <= 3) value = ~value;
    if (invert_last && index >= 4 && index <= 38)
      if ((index - 4) % 7 >= 4) value = ~value;
    decision <= 1'bx;
    #10 decision <= value;
  end

  // CHECKS
  task automatic fail(input string message);
    errors++;
    $display("FAIL t=%0t edge=%0d: %s", $time, falls, message);
  endtask

  task automatic check_idle(input string where);
    if ($isunknown({ready, sat, trim, sel_a, sel_b, trim_p, trim_n, clip}))
      fail($sformatf("%s: unknown output bit", where));
    else if (ready || sat || trim != 0 || trim_p != 0 || trim_n != 0 || clip)
      fail($sformatf("%s: not idle (ready %b sat %b trim %b)", where, ready, sat, trim));
    else if (sel_a != 8'd1 || sel_b != 8'd1)
      fail($sformatf("%s: muxes not on bitline 0 (%b %b)", where, sel_a, sel_b));
  endtask

  function automatic logic [4:0] expected_code(input real offset_steps);
    logic         sign;
    integer       best;
    real          applied;
    sign = offset_steps > 0.0;
    best = 0;
    for (int m = 0; m <= 15; m++) begin
      applied = sign ? m : -m;
      if ((offset_steps - applied > 0.0) == sign) best = m;
    end
    return {sign, best[3:0]};
  endfunction

  task automatic check_code(input real offset_steps);
    logic [4:0] expected;
    expected = expected_code(offset_steps);
    $display("CODE offset %0.1f trim %b sat %b trim_p %0d trim_n %0d", offset_steps, trim, sat,
             trim_p, trim_n);
    if (trim !== expected) fail($sformatf("offset %0.1f: trim %b, expected %b", offset_steps, trim, expected));
    if (sat !== (expected[3:0] == 4'hF)) fail($sformatf("offset %0.1f: sat %b", offset_steps, sat));
    if (trim_p !== (trim[4] ? trim[3:0] : 4'h0) || trim_n !== (trim[4] ? 4'h0 : trim[3:0]))
      fail($sformatf("trim_p %b trim_n %b do not follow trim %b", trim_p, trim_n, trim));
  endtask

  // HOST ACTIONS
  task automatic after_rise();
    @(posedge clk);
    #3;
  endtask

  task automatic after_fall();
    @(negedge clk);
    #3;
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    en = 1'b0;
    eval = 1'b0;
    pair_host = 3'd7;
    #1 check_idle("reset asserted");
    repeat (3) @(negedge clk);
    after_rise();
    rst_n = 1'b1;
    @(negedge clk);
    #1 check_idle("reset released");
  endtask

  // Watch every falling edge until ready rises. While calibrating, the code
  // must stay inside the trim range and both muxes must stay on bitline 0.
  task automatic wait_ready(output integer ready_edge);
    integer limit;
    ready_edge = -1;
    limit = falls + 80;
    while (ready_edge < 0 && falls < limit) begin
      @(negedge clk);
      #1;
      if (ready === 1'b1) ready_edge = falls;
      else if (ready !== 1'b0) fail("ready unknown");
      else if (sel_a !== 8'd1 || sel_b !== 8'd1) fail("muxes moved during calibration");
      else if (sat !== 1'b0) fail("sat before ready");
    end
    if (ready_edge < 0) fail("ready never rose");
  endtask

  task automatic calibrate(input real offset_steps);
    integer capture_edge, ready_edge;
    offset = offset_steps;
    after_fall();
    eval = 1'b1;
    after_rise();
    en = 1'b1;
    @(negedge clk);
    #1 capture_edge = falls;
    start_edge = capture_edge;
    wait_ready(ready_edge);
    if (ready_edge - capture_edge != 38)
      fail($sformatf("ready %0d edges after en, expected 38", ready_edge - capture_edge));
    check_code(offset_steps);
  endtask

  task automatic disable_ctrl();
    after_rise();
    en = 1'b0;
    margin = 2'b00;
    @(negedge clk);
    #1 check_idle("en low");
    after_fall();
    eval = 1'b0;
  endtask

  // Present one pair per cycle, given as a string of digits. The decision
  // taken at a falling edge belongs to the pair presented one cycle earlier.
  task automatic read_burst(input string columns);
    logic   taken, expected;
    integer presented, previous;
    previous = -1;
    for (int i = 0; i <= columns.len(); i++) begin
      presented = i < columns.len() ? columns[i] - "0" : 7;
      after_rise();
      pair_host = presented[2:0];
      @(negedge clk);
      taken = dout;
      if (previous >= 0) begin
        expected = level[previous] > level[previous+1];
        if (taken !== expected) begin
          read_errors++;
          fail($sformatf("read mismatch on pair %0d: %b, expected %b", previous, taken, expected));
        end
      end
      #1;
      if (presented != 7 && !slip)
        if (sel_a !== 8'd1 << presented || sel_b !== 8'd1 << (presented + 1))
          fail($sformatf("pair %0d selects %b %b", presented, sel_a, sel_b));
      previous = presented;
    end
  endtask

  // SCENARIOS
  task automatic run_calibrate();
    real offset_steps;
    if (!$value$plusargs("offset=%f", offset_steps)) offset_steps = 5.5;
    do_reset();
    calibrate(offset_steps);

    // code and flags hold while en stays high, whatever eval does
    after_fall();
    eval = 1'b0;
    repeat (5) begin
      @(negedge clk);
      #1 check_code(offset_steps);
      if (ready !== 1'b1) fail("ready dropped with en high");
    end
    disable_ctrl();

    calibrate(-offset_steps);
    disable_ctrl();
  endtask

  task automatic run_sweep();
    do_reset();
    for (real offset_steps = -20.5; offset_steps < 21.0; offset_steps += 1.0) begin
      calibrate(offset_steps);
      disable_ctrl();
    end
  endtask

  task automatic run_late_eval();
    integer eval_edge, ready_edge;
    do_reset();
    offset = -6.5;
    after_rise();
    en = 1'b1;
    repeat (6) begin
      @(negedge clk);
      #1;
      if (ready !== 1'b0 || trim !== 5'd0) fail("calibration ran without eval");
    end
    after_fall();
    eval = 1'b1;
    eval_edge = falls;
    start_edge = eval_edge;
    wait_ready(ready_edge);
    if (ready_edge - eval_edge != 38)
      fail($sformatf("ready %0d edges after eval, expected 38", ready_edge - eval_edge));
    check_code(offset);
    disable_ctrl();
  endtask

  task automatic run_restart();
    integer capture_edge, drop_edge, eval_edge, ready_edge;
    do_reset();
    offset = 5.5;
    after_fall();
    eval = 1'b1;
    after_rise();
    en = 1'b1;
    @(negedge clk);
    #1 capture_edge = falls;
    start_edge = capture_edge;
    while (falls < capture_edge + 20) begin
      @(negedge clk);
      #1 if (ready !== 1'b0) fail("ready before the end of the search");
    end
    if (trim[3:0] == 4'd0) fail("search not under way at the drop");

    // new challenge with the opposite offset
    after_fall();
    eval = 1'b0;
    drop_edge = falls;
    offset = -9.5;
    @(negedge clk);
    #1;
    if (ready !== 1'b0 || trim !== 5'd0 || trim_p !== 4'd0 || trim_n !== 4'd0)
      fail($sformatf("code not cleared after eval dropped (trim %b)", trim));
    after_fall();
    eval = 1'b1;
    eval_edge = falls;
    start_edge = eval_edge;
    wait_ready(ready_edge);
    if (ready_edge - eval_edge != 38)
      fail($sformatf("ready %0d edges after eval returned, expected 38", ready_edge - eval_edge));
    check_code(offset);
    $display("RESTART drop at edge %0d, eval back at %0d, ready at %0d", drop_edge, eval_edge,
             ready_edge);
    disable_ctrl();
  endtask

  task automatic run_read();
    logic [4:0] code;
    logic       held;
    do_reset();
    for (int k = 0; k < 8; k++) level[k] = k % 2 == 0 ? 40.0 : -40.0;
    pair_host = 3'd5;
    calibrate(0.5);
    code = trim;

    read_burst("0123456");
    read_burst("6543210");
    read_burst("34323");

    // pair 7 keeps the last selection, and eval may drop between challenges
    read_burst("4");
    after_fall();
    eval = 1'b0;
    repeat (5) begin
      after_rise();
      pair_host = 3'd7;
      @(negedge clk);
      held = dout;
      if (held !== 1'b1) begin
        read_errors++;
        fail("read mismatch while holding pair 4");
      end
      #1;
      if (!slip && (sel_a !== 8'b0001_0000 || sel_b !== 8'b0010_0000))
        fail($sformatf("pair 7 moved the muxes to %b %b", sel_a, sel_b));
      if (ready !== 1'b1 || trim !== code || sat !== 1'b0) fail("ready, sat or trim changed in read");
    end
    after_fall();
    eval = 1'b1;
    read_burst("12");

    disable_ctrl();
    $display("READ %0d mismatches", read_errors);
  endtask

  // MARGIN READS
  function automatic integer pins_code();
    return trim_p != 0 ? integer'(trim_p) : -integer'(trim_n);
  endfunction

  function automatic integer calibrated_code();
    return trim[4] ? integer'(trim[3:0]) : -integer'(trim[3:0]);
  endfunction

  // Pair 0 and the request presented after R(n) and held for two cycles. The evaluation from R(n+1) is
  // discarded, and the one from R(n+2) is taken with clip at F(n+2).
  task automatic margin_read(input logic [1:0] request);
    integer discarded, read;
    logic   taken, taken_clip;
    after_rise();
    pair_host = 3'd0;
    margin = request;
    @(posedge clk);
    discarded = pins_code();
    @(posedge clk);
    read = pins_code();
    #3 pair_host = 3'd7;
    margin = 2'b00;
    @(negedge clk);
    taken = dout;
    taken_clip = clip;
    if (read != discarded) fail($sformatf("code %0d in the discarded evaluation, %0d in the read", discarded, read));
    if (trim_p != 0 && trim_n != 0) fail("trim_p and trim_n both on");
    $display("MARGIN request %b code %0d clip %b read %b", request, read, taken_clip, taken);
    @(posedge clk);
    if (pins_code() != calibrated_code())
      fail($sformatf("code %0d after the read, calibrated %0d", pins_code(), calibrated_code()));
    if (clip !== 1'b0) fail("clip after the read");
  endtask

  task automatic run_margin();
    real offset_steps;
    if (!$value$plusargs("offset=%f", offset_steps)) offset_steps = 5.5;
    do_reset();
    $display("M %0d", dut.M);
    calibrate(offset_steps);
    margin_read(2'b01);
    margin_read(2'b10);
    margin_read(2'b11);
    margin_read(2'b00);
    disable_ctrl();
  endtask

  // A request held from before en through the search acts at the first falling edge after ready.
  task automatic run_margin_wait();
    integer capture_edge, ready_edge;
    real    offset_steps;
    if (!$value$plusargs("offset=%f", offset_steps)) offset_steps = 5.5;
    do_reset();
    offset = offset_steps;
    after_fall();
    eval = 1'b1;
    after_rise();
    margin = 2'b01;
    en = 1'b1;
    @(negedge clk);
    #1 capture_edge = falls;
    start_edge = capture_edge;
    while (ready !== 1'b1 && falls < capture_edge + 80) begin
      @(negedge clk);
      #1;
      if (trim_p !== (trim[4] ? trim[3:0] : 4'h0) || trim_n !== (trim[4] ? 4'h0 : trim[3:0]) || clip !== 1'b0)
        fail($sformatf("margin request moved the search code (trim %b trim_p %b trim_n %b)", trim, trim_p, trim_n));
    end
    ready_edge = falls;
    check_code(offset_steps);
    $display("WAIT edge %0d code %0d clip %b", ready_edge - capture_edge, pins_code(), clip);
    @(negedge clk);
    #1 $display("WAIT edge %0d code %0d clip %b", falls - capture_edge, pins_code(), clip);
    disable_ctrl();
  endtask

  // MAIN
  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "calibrate";
    stress = $test$plusargs("stress");
    invert_last = $test$plusargs("invert_last");
    late_vote = $test$plusargs("late_vote");
    slip = $test$plusargs("slip");
    foreach (level[k]) level[k] = 0.0;

    // string case items are not supported by Icarus, hence the if chain
    if (scenario == "reset") begin
      do_reset();
      repeat (4) begin
        @(negedge clk);
        #1 check_idle("idle with en low");
      end
    end else if (scenario == "calibrate") run_calibrate();
    else if (scenario == "sweep") run_sweep();
    else if (scenario == "late_eval") run_late_eval();
    else if (scenario == "restart") run_restart();
    else if (scenario == "read") run_read();
    else if (scenario == "margin") run_margin();
    else if (scenario == "margin_wait") run_margin_wait();
    else fail($sformatf("unknown scenario %s", scenario));

    if (errors != 0) $fatal(1, "FAILED %s with %0d errors", scenario, errors);
    $display("PASS %s", scenario);
    $finish;
  end

  initial begin
    #1ms;
    fail("timeout");
    $fatal(1, "FAILED %s with %0d errors", scenario, errors);
  end

endmodule
