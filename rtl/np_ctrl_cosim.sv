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

  np_ctrl ctrl (
      .clk   (in_bus[7]),
      .rst_n (in_bus[6]),
      .en    (in_bus[5]),
      .eval  (in_bus[4]),
      .pair  (in_bus[3:1]),
      .dout  (in_bus[0]),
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
