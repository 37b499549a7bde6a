// Feeds np_ctrl one given sequence of comparator decisions through a calibration. It prints the code that each
// evaluation sees and the code the search ends on, for tests/test_sar.py to hold against nanoprint.sar.
`timescale 1ns / 1ps

module sar_sequence_tb;

  localparam int SETTLE_EDGES = 3;
  localparam int VOTES = 35;  // 7 for the sign and 7 for each of the four magnitude bits
  localparam int DECISIONS = SETTLE_EDGES + VOTES;
  localparam int HOST_DELAY_NS = 5;
  // The decision lands this long after the rising edge and holds through the low phase, as the comparator's
  // SR latch holds it (rtl/README.md, Clocking).
  localparam int DECISION_NS = 15;

  // HOST AND COMPARATOR SIGNALS
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       eval = 1'b0;
  logic [2:0] pair = 3'd7;
  logic       dout = 1'b0;
  logic [1:0] margin = 2'b00;

  // CONTROLLER OUTPUTS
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

  // DECISIONS
  // +decisions=... holds one character, 0 or 1, for each of the 38 evaluations after the falling edge that
  // captures en: the 3 of the settle count first, which np_ctrl ignores, then its 35 votes.
  logic decisions[DECISIONS];

  task automatic read_decisions();
    string text;
    if (!$value$plusargs("decisions=%s", text)) $fatal(1, "sar_sequence_tb: +decisions=... is required");
    if (text.len() != DECISIONS)
      $fatal(1, "sar_sequence_tb: %0d decisions given, a calibration takes %0d", text.len(), DECISIONS);
    for (int index = 0; index < DECISIONS; index++)
      if (text[index] == "0") decisions[index] = 1'b0;
      else if (text[index] == "1") decisions[index] = 1'b1;
      else $fatal(1, "sar_sequence_tb: decision %0d is '%s', neither 0 nor 1", index + 1, text.substr(index, index));
  endtask

  // MAIN
  // The host changes eval a few ns after a falling edge and en a few ns after a rising edge (rtl/README.md, Ports).
  initial begin
    logic [4:0] evaluated;
    read_decisions();

    repeat (2) @(negedge clk);
    @(posedge clk);
    #(HOST_DELAY_NS) rst_n = 1'b1;
    @(negedge clk);
    #(HOST_DELAY_NS) eval = 1'b1;
    @(posedge clk);
    #(HOST_DELAY_NS) en = 1'b1;
    @(negedge clk);  // the capture edge C

    // Evaluation k runs from the rising edge after edge C+k-1 and is taken at edge C+k.
    for (int k = 1; k <= DECISIONS; k++) begin
      @(posedge clk);
      evaluated = trim;
      #(DECISION_NS) dout = decisions[k-1];
      @(negedge clk);
      #1 $display("EVAL %0d trim %b dout %b ready %b", k, evaluated, decisions[k-1], ready);
    end
    $display("RESULT trim %b sat %b ready %b trim_p %b trim_n %b", trim, sat, ready, trim_p, trim_n);
    $finish;
  end

  initial begin
    #100us;
    $fatal(1, "sar_sequence_tb: timeout");
  end

endmodule
