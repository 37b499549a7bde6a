// Flat-vector wrapper that lets ngspice d_cosim drive np_ctrl through Icarus.
`timescale 1ns / 1ps

module np_ctrl_cosim (
    input  logic [ 9:0] in_bus,
    output logic [31:0] out_bus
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
  logic       clip;

  // The adc_bridge gives x while clk crosses its 2 mV band at vdd/2, and
  // 1 -> x -> 0 would be two falling edges in one clock edge. A flop sees one
  // clean edge, so clk keeps its last known level instead. The other inputs
  // pass as they are, so an undecided dout still shows up as x.
  logic clk_held = 1'b0;

  always @(in_bus[9]) if (in_bus[9] === 1'b0 || in_bus[9] === 1'b1) clk_held = in_bus[9];

  // M is left at np_ctrl's own default, so the macro benches run the value
  // that synthesis sees.
  np_ctrl ctrl (
      .clk   (clk_held),
      .rst_n (in_bus[8]),
      .en    (in_bus[7]),
      .eval  (in_bus[6]),
      .pair  (in_bus[5:3]),
      .dout  (in_bus[2]),
      .margin(in_bus[1:0]),
      .ready (ready),
      .sat   (sat),
      .trim  (trim),
      .sel_a (sel_a),
      .sel_b (sel_b),
      .trim_p(trim_p),
      .trim_n(trim_n),
      .clip  (clip)
  );

  assign out_bus = {ready, sat, trim, sel_a, sel_b, trim_p, trim_n, clip};

endmodule
