// Flat-vector wrapper that lets ngspice d_cosim drive np_ctrl through Icarus.
`timescale 1ns / 1ps

module np_ctrl_cosim (
    input  logic [ 7:0] in_bus,
    output logic [30:0] out_bus
);

  // d_cosim hands over the first node of an instance vector as the MSB, so
  // both buses are packed in the order the nodes are listed on the A line.
  logic       ready;
  logic       sat;
  logic [4:0] trim;
  logic [7:0] sel_a;
  logic [7:0] sel_b;
  logic [3:0] trim_p;
  logic [3:0] trim_n;

  // The adc_bridge gives x while an input crosses its 2 mV band at vdd/2, and
  // 1 -> x -> 0 would be two falling edges in one clock edge. A flop sees one
  // clean edge, so each input keeps its last known level instead.
  logic [7:0] held = '0;

  for (genvar i = 0; i < 8; i++) begin : g_hold
    always @(in_bus[i]) if (in_bus[i] === 1'b0 || in_bus[i] === 1'b1) held[i] = in_bus[i];
  end

  np_ctrl ctrl (
      .clk   (held[7]),
      .rst_n (held[6]),
      .en    (held[5]),
      .eval  (held[4]),
      .pair  (held[3:1]),
      .dout  (held[0]),
      .ready (ready),
      .sat   (sat),
      .trim  (trim),
      .sel_a (sel_a),
      .sel_b (sel_b),
      .trim_p(trim_p),
      .trim_n(trim_n)
  );

  assign out_bus = {ready, sat, trim, sel_a, sel_b, trim_p, trim_n};

endmodule
