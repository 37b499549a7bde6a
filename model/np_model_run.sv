// Batch runner of np_model for the command benches: reads a job file and writes bitlines, codes and bits.
`timescale 1ns / 1ps

module np_model_run;

  logic        clk = 1'b0;
  logic        eval = 1'b0;
  logic [15:0] psel = '0;
  logic [15:0] nsel_n = '1;
  logic [ 7:0] sel_a = 8'd1;
  logic [ 7:0] sel_b = 8'd1;
  logic [ 3:0] trim_p = '0;
  logic [ 3:0] trim_n = '0;
  logic        dout;

  np_model model (.*);

  // JOBS
  // "load PATH", "label WORD", "calibrate", "bitlines P_ROW N_ROW" and "response P_ROW N_ROW", one a line.
  // bitlines writes the eight bitlines in volts, response writes them and the seven bits, pair 0 first, and
  // calibrate writes the code.
  initial begin
    string jobs_path, out_path, key, text;
    int jobs, out, found, p, n;
    if (!$value$plusargs("jobs=%s", jobs_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "np_model_run: +jobs=FILE and +out=FILE are required");
    jobs = $fopen(jobs_path, "r");
    if (jobs == 0) $fatal(1, "np_model_run: cannot open %s", jobs_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "np_model_run: cannot write %s", out_path);

    while ($fscanf(jobs, "%s", key) == 1) begin
      if (key == "load") begin
        if ($fscanf(jobs, "%s", text) != 1) $fatal(1, "np_model_run: load needs a path");
        model.load(text);
      end else if (key == "label") begin
        if ($fscanf(jobs, "%s", text) != 1) $fatal(1, "np_model_run: label needs a word");
        $fdisplay(out, "label %s", text);
      end else if (key == "calibrate") begin
        model.calibrate();
        $fdisplay(out, "code %0d %0d", model.code_sign, model.code_magnitude);
      end else if (key == "bitlines" || key == "response") begin
        found = $fscanf(jobs, "%d %d", p, n);
        if (found != 2) $fatal(1, "np_model_run: %s needs a p-row and an n-row", key);
        model.set_challenge(p, n);
        $fwrite(out, "bitlines %0d %0d", p, n);
        for (int column = 0; column < 8; column++) $fwrite(out, " %.9f", model.bitline(column));
        if (key == "response") begin
          $fwrite(out, " bits ");
          for (int pair = 0; pair < 7; pair++) $fwrite(out, "%b", model.read(pair));
        end
        $fwrite(out, "\n");
      end else $fatal(1, "np_model_run: unknown job '%s'", key);
    end
    if (!$feof(jobs)) $fatal(1, "np_model_run: unreadable line after job '%s'", key);
    $fclose(jobs);
    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
