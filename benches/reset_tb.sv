// Reset of np_ctrl from unknown registers, with its clock running and with it stopped.
`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 32;

  // HOST SIGNALS
  // The inputs stay unknown until reset is released, so only the reset can make an output known.
  logic       clk_running = 1'b0;
  logic       clk_stopped = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'bx;
  logic       eval = 1'bx;
  logic [2:0] pair = 3'bx;
  logic       dout = 1'bx;
  logic [1:0] margin = 2'bx;

  logic [OUTPUT_BITS-1:0] running, stopped;
  bit [OUTPUT_BITS-1:0] unknown_running = '0;
  bit [OUTPUT_BITS-1:0] unknown_stopped = '0;

  always #50 clk_running = ~clk_running;

  np_ctrl ctrl_running (
      .clk   (clk_running),
      .rst_n (rst_n),
      .en    (en),
      .eval  (eval),
      .pair  (pair),
      .dout  (dout),
      .margin(margin),
      .ready (running[30]),
      .sat   (running[29]),
      .trim  (running[28:24]),
      .sel_a (running[23:16]),
      .sel_b (running[15:8]),
      .trim_p(running[7:4]),
      .trim_n(running[3:0]),
      .clip  (running[31])
  );

  np_ctrl ctrl_stopped (
      .clk   (clk_stopped),
      .rst_n (rst_n),
      .en    (en),
      .eval  (eval),
      .pair  (pair),
      .dout  (dout),
      .margin(margin),
      .ready (stopped[30]),
      .sat   (stopped[29]),
      .trim  (stopped[28:24]),
      .sel_a (stopped[23:16]),
      .sel_b (stopped[15:8]),
      .trim_p(stopped[7:4]),
      .trim_n(stopped[3:0]),
      .clip  (stopped[31])
  );

  // BIT NAMES
  function automatic string bit_name(input int index);
    if (index == 31) return "clip";
    if (index == 30) return "ready";
    if (index == 29) return "sat";
    if (index >= 24) return $sformatf("trim[%0d]", index - 24);
    if (index >= 16) return $sformatf("sel_a[%0d]", index - 16);
    if (index >= 8) return $sformatf("sel_b[%0d]", index - 8);
    if (index >= 4) return $sformatf("trim_p[%0d]", index - 4);
    return $sformatf("trim_n[%0d]", index);
  endfunction

  function automatic int unknown_count(input logic [OUTPUT_BITS-1:0] outputs);
    int count;
    count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) count += $isunknown(outputs[index]);
    return count;
  endfunction

  task automatic snapshot(input string where);
    $display("%s: %0d unknown with the clock running, %0d with it stopped", where, unknown_count(running),
             unknown_count(stopped));
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if ($isunknown(running[index])) unknown_running[index] = 1'b1;
      if ($isunknown(stopped[index])) unknown_stopped[index] = 1'b1;
    end
  endtask

  // SEQUENCE
  initial begin
    int total;

    // two cycles with unknown inputs, then reset over three more
    #230;
    $display("before reset: %0d unknown with the clock running, %0d with it stopped", unknown_count(running),
             unknown_count(stopped));
    rst_n = 1'b0;
    #300;
    snapshot("in reset");

    // release 5 ns after a rising edge, with the host idle
    #25;
    en = 1'b0;
    eval = 1'b0;
    pair = 3'd7;
    dout = 1'b0;
    margin = 2'b00;
    rst_n = 1'b1;
    #1;
    snapshot("released");
    #200;
    snapshot("two falling edges later");

    total = 0;
    for (int index = OUTPUT_BITS - 1; index >= 0; index--) begin
      if (unknown_running[index]) $display("unknown with the clock running: %s", bit_name(index));
      if (unknown_stopped[index]) $display("unknown with the clock stopped: %s", bit_name(index));
      total += unknown_running[index] + unknown_stopped[index];
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
