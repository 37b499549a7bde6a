// Drives np_model through one refusal case given by +case=NAME.
`timescale 1ns / 1ps

module model_tb;

  logic        clk = 1'b0;
  logic        eval = 1'b1;
  logic [15:0] psel = 16'h0001;
  logic [15:0] nsel_n = 16'hfffd;
  logic [ 7:0] sel_a = 8'd1;
  logic [ 7:0] sel_b = 8'd2;
  logic [ 3:0] trim_p = '0;
  logic [ 3:0] trim_n = '0;
  logic        dout;
  string       name;
  string       parameters;

  np_model model (.*);

  task automatic clock_once();
    #50 clk = 1'b1;
    #50 clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name) || !$value$plusargs("parameters=%s", parameters))
      $fatal(1, "model_tb: +case and +parameters are required");
    model.load(parameters);

    if (name == "pins") begin
      clock_once();
      $display("dout %b bitlines %.6f %.6f", dout, model.bitline(0), model.bitline(1));
    end else if (name == "two_rows") begin
      psel = 16'h0003;
      clock_once();
      $display("dout %b", dout);
    end else if (name == "no_row") begin
      nsel_n = 16'hffff;
      clock_once();
      $display("dout %b", dout);
    end else if (name == "pair8") begin
      model.set_challenge(0, 1);
      model.calibrate();
      $display("bit %b", model.read(8));
    end else if (name == "pair7_first") begin
      model.set_challenge(0, 1);
      model.calibrate();
      $display("bit %b", model.read(7));
    end else if (name == "pair7_holds") begin
      model.set_challenge(0, 1);
      model.calibrate();
      $display("bits %b %b", model.read(3), model.read(7));
    end else $fatal(1, "model_tb: unknown case %s", name);
    $finish;
  end

endmodule
