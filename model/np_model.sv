// Real-number model of the nanoprint-id cell array and trimmed comparator.
`timescale 1ns / 1ps

module np_model (
    input  logic        clk,
    input  logic        eval,
    input  logic [15:0] psel,
    input  logic [15:0] nsel_n,
    input  logic [ 7:0] sel_a,
    input  logic [ 7:0] sel_b,
    input  logic [ 3:0] trim_p,
    input  logic [ 3:0] trim_n,
    output logic        dout
);

  localparam int COLUMNS = 8;
  localparam int ROWS = 16;
  localparam int P = 0;  // pBlock, from vdd to the bitline
  localparam int N = 1;  // nBlock, from the bitline to vss
  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
  localparam real LOWEST_AMPS = 1e-21;
  localparam real HIGHEST_AMPS = 1e-3;
  localparam real LOG_RESOLUTION = 1e-8;
  localparam real DECISION_NS = 15.0;  // latch decision after the rising edge, inside the plan's 25 ns
  localparam int TERMS = 9;
  localparam int VT = 0, BETA = 1, SERIES = 2;  // the shifts that a map gives

  // CONDITION
  real vdd;
  real temp;

  // BLOCK CURVES
  // Voltage across a conducting block at current i, a diode-connected device in the EKV form behind its switch:
  //   v(i) = vt + 2 slope ut ln(exp(sqrt(i / is)) - 1) + r i
  real vt[2], slope[2], specific[2], series[2];

  // DEVICE SHIFTS
  // Each block moves its curve by a threshold shift along v, its current scales by a current-factor shift, and
  // its series resistance changes by a resistance shift:
  //   v(i) = vt + dvt + 2 slope ut ln(exp(sqrt(i' / is)) - 1) + (r + dr) i',  i' = i / (1 + dbeta)
  // A device's shifts are given as they are (shift) or follow from its draws through the condition's map (draw).
  real dvt[2][COLUMNS][ROWS];
  real dbeta[2][COLUMNS][ROWS];
  real dr[2][COLUMNS][ROWS];

  // DRAWS AND MAP
  // The kit draws one threshold term (delvto) for each transistor: d for a block's diode, s for its switch. Each
  // of dvt, ln(1 + dbeta) and dr is a polynomial in them, with the terms d, d^2, d^3, s, s^2, s^3, d s, d^2 s
  // and d s^2 and the condition's coefficients.
  real diode_draw[2][COLUMNS][ROWS];
  real switch_draw[2][COLUMNS][ROWS];
  real map[2][3][TERMS];

  // COMPARATOR
  // A read gives 1 when v(a) - v(b) lies above the flip point, offset_mv plus the entry of the trim code.
  // trim_p raises the flip point, trim_n lowers it.
  real offset_mv;
  real trim_p_mv[16];
  real trim_n_mv[16];

  // STATE OF A READ
  int p_row = -1, n_row = -1;  // the challenge
  int code_sign = 0, code_magnitude = 0;
  int last_pair = -1;
  real bitline_volts[COLUMNS];
  bit solved;
  bit loaded_condition, loaded_block[2], loaded_comparator;
  bit loaded_shift[2][COLUMNS][ROWS];
  bit loaded_draw[2][COLUMNS][ROWS];
  bit loaded_map[2][3];
  bit mapped;
  bit loaded_trim[2][16];

  // A parent may load parameters at time 0, so the state starts in its declarations, not in an initial block.
  initial dout = 1'b0;

  // PARAMETERS
  // One parameter a line: "condition vdd temp", "block p|n vt slope is r", "shift p|n column row dvt dbeta",
  // "draw p|n column row d s", "map p|n vt|beta|series" and its nine coefficients, "offset mv",
  // "trim p|n magnitude mv". A file may hold any of them; later lines replace earlier ones, and a device's shift
  // and draw replace each other.
  function automatic int kind_of(input string name);
    if (name == "p") return P;
    if (name == "n") return N;
    $fatal(1, "np_model: block kind '%s' is neither p nor n", name);
    return -1;
  endfunction

  function automatic int mapped_shift(input string name);
    if (name == "vt") return VT;
    if (name == "beta") return BETA;
    if (name == "series") return SERIES;
    $fatal(1, "np_model: map of '%s', which is none of vt, beta and series", name);
    return -1;
  endfunction

  function automatic string shift_name(input int shift);
    if (shift == VT) return "vt";
    if (shift == BETA) return "beta";
    return "series";
  endfunction

  function automatic void check_device(input string path, input int column, input int row);
    if (column < 0 || column >= COLUMNS || row < 0 || row >= ROWS)
      $fatal(1, "np_model: %s: no device at column %0d, row %0d", path, column, row);
  endfunction

  task automatic load(input string path);
    int file, found, kind, column, row, magnitude, shift;
    string key, name, term;
    real a, b, c, d;
    real coefficients[TERMS];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "np_model: cannot open %s", path);
    while ($fscanf(file, "%s", key) == 1) begin
      if (key == "condition") begin
        found = $fscanf(file, "%f %f", a, b);
        if (found != 2) $fatal(1, "np_model: %s: condition needs vdd and temp", path);
        vdd = a;
        temp = b;
        loaded_condition = 1;
      end else if (key == "block") begin
        found = $fscanf(file, "%s %f %f %f %f", name, a, b, c, d);
        if (found != 5) $fatal(1, "np_model: %s: block needs a kind and four numbers", path);
        kind = kind_of(name);
        if (!(b > 0.0 && c > 0.0 && d >= 0.0))
          $fatal(1, "np_model: %s: block %s has slope %g, is %g, r %g", path, name, b, c, d);
        vt[kind] = a;
        slope[kind] = b;
        specific[kind] = c;
        series[kind] = d;
        loaded_block[kind] = 1;
      end else if (key == "shift") begin
        found = $fscanf(file, "%s %d %d %f %f", name, column, row, a, b);
        if (found != 5) $fatal(1, "np_model: %s: shift needs a kind, column, row and two numbers", path);
        kind = kind_of(name);
        check_device(path, column, row);
        if (!(b > -1.0)) $fatal(1, "np_model: %s: current factor shift %g", path, b);
        dvt[kind][column][row] = a;
        dbeta[kind][column][row] = b;
        dr[kind][column][row] = 0.0;
        loaded_shift[kind][column][row] = 1;
        loaded_draw[kind][column][row] = 0;
      end else if (key == "draw") begin
        found = $fscanf(file, "%s %d %d %f %f", name, column, row, a, b);
        if (found != 5) $fatal(1, "np_model: %s: draw needs a kind, column, row and two numbers", path);
        kind = kind_of(name);
        check_device(path, column, row);
        diode_draw[kind][column][row] = a;
        switch_draw[kind][column][row] = b;
        loaded_draw[kind][column][row] = 1;
        loaded_shift[kind][column][row] = 0;
      end else if (key == "map") begin
        found = $fscanf(file, "%s %s", name, term);
        for (int k = 0; k < TERMS; k++) found += $fscanf(file, "%f", coefficients[k]);
        if (found != 2 + TERMS) $fatal(1, "np_model: %s: map needs a kind, a shift and %0d numbers", path, TERMS);
        kind = kind_of(name);
        shift = mapped_shift(term);
        for (int k = 0; k < TERMS; k++) map[kind][shift][k] = coefficients[k];
        loaded_map[kind][shift] = 1;
      end else if (key == "offset") begin
        found = $fscanf(file, "%f", a);
        if (found != 1) $fatal(1, "np_model: %s: offset needs one number", path);
        offset_mv = a;
        loaded_comparator = 1;
      end else if (key == "trim") begin
        found = $fscanf(file, "%s %d %f", name, magnitude, a);
        if (found != 3) $fatal(1, "np_model: %s: trim needs a side, a magnitude and one number", path);
        kind = kind_of(name);
        if (magnitude < 0 || magnitude > 15) $fatal(1, "np_model: %s: trim magnitude %0d", path, magnitude);
        if (kind == P) trim_p_mv[magnitude] = a;
        else trim_n_mv[magnitude] = a;
        loaded_trim[kind][magnitude] = 1;
      end else $fatal(1, "np_model: %s: unknown key '%s'", path, key);
    end
    if (!$feof(file)) $fatal(1, "np_model: %s: unreadable line after key '%s'", path, key);
    $fclose(file);
    solved = 0;
    mapped = 0;
  endtask

  // MAPPED SHIFTS
  function automatic real draw_term(input int k, input real d, input real s);
    case (k)
      0: return d;
      1: return d * d;
      2: return d * d * d;
      3: return s;
      4: return s * s;
      5: return s * s * s;
      6: return d * s;
      7: return d * d * s;
      default: return d * s * s;
    endcase
  endfunction

  function automatic real polynomial(input int kind, input int shift, input real d, input real s);
    real sum = 0.0;
    for (int k = 0; k < TERMS; k++) sum += map[kind][shift][k] * draw_term(k, d, s);
    return sum;
  endfunction

  // Shifts of the devices given by their draws, again after every load, since the map is the condition's own.
  function automatic void apply_map();
    real d, s;
    foreach (loaded_draw[kind, column, row])
      if (loaded_draw[kind][column][row]) begin
        for (int shift = 0; shift < 3; shift++)
          if (!loaded_map[kind][shift])
            $fatal(1, "np_model: the %s block's map of %s is missing", kind == P ? "p" : "n", shift_name(shift));
        d = diode_draw[kind][column][row];
        s = switch_draw[kind][column][row];
        dvt[kind][column][row] = polynomial(kind, VT, d, s);
        dbeta[kind][column][row] = $exp(polynomial(kind, BETA, d, s)) - 1.0;
        dr[kind][column][row] = polynomial(kind, SERIES, d, s);
      end
    mapped = 1;
  endfunction

  function automatic void require_array();
    if (!loaded_condition || !loaded_block[P] || !loaded_block[N])
      $fatal(1, "np_model: the condition or a block curve is missing");
    foreach (loaded_shift[kind, column, row])
      if (!loaded_shift[kind][column][row] && !loaded_draw[kind][column][row])
        $fatal(1, "np_model: no shift or draw for the %s block at column %0d, row %0d", kind == P ? "p" : "n",
               column, row);
    if (!mapped) apply_map();
  endfunction

  function automatic void require_comparator();
    if (!loaded_comparator) $fatal(1, "np_model: the comparator offset is missing");
    foreach (loaded_trim[side, magnitude])
      if (!loaded_trim[side][magnitude]) $fatal(1, "np_model: trim entry %0d of side %0d is missing", magnitude, side);
  endfunction

  // BLOCK EQUATIONS
  function automatic real thermal_volts();
    return BOLTZMANN_OVER_Q * (temp + 273.15);
  endfunction

  // ln(exp(x) - 1), kept accurate at both ends
  function automatic real log_expm1(input real x);
    if (x > 30.0) return x;
    if (x > 1.0) return x + $ln(1.0 - $exp(-x));
    if (x < 1e-6) return $ln(x) + x / 2.0;
    return $ln($exp(x) - 1.0);
  endfunction

  // A map fitted over half to twice the nominal current may ask a negative series resistance far outside it,
  // where the bisection brackets the current; a resistance holds at zero there.
  function automatic real max_real(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function automatic real block_volts(input int kind, input int column, input int row, input real amps);
    real nominal_amps;
    nominal_amps = amps / (1.0 + dbeta[kind][column][row]);
    return vt[kind] + dvt[kind][column][row]
        + 2.0 * slope[kind] * thermal_volts() * log_expm1($sqrt(nominal_amps / specific[kind]))
        + max_real(series[kind] + dr[kind][column][row], 0.0) * nominal_amps;
  endfunction

  // BITLINE
  // The pBlock and nBlock carry the same current, and their voltages fill the supply. The sum grows with the
  // current, so the current is bisected on a log scale until the two blocks' voltages add up to vdd.
  function automatic real supply_excess(input int column, input real log_amps);
    return block_volts(P, column, p_row, $exp(log_amps)) + block_volts(N, column, n_row, $exp(log_amps)) - vdd;
  endfunction

  function automatic real solve_bitline(input int column);
    real low, high, middle;
    low = $ln(LOWEST_AMPS);
    high = $ln(HIGHEST_AMPS);
    if (!(supply_excess(column, low) < 0.0 && supply_excess(column, high) > 0.0))
      $fatal(1, "np_model: bitline %0d does not bracket between %g and %g A (challenge %0d, %0d)", column,
             LOWEST_AMPS, HIGHEST_AMPS, p_row, n_row);
    while (high - low > LOG_RESOLUTION) begin
      middle = (low + high) / 2.0;
      if (supply_excess(column, middle) > 0.0) high = middle;
      else low = middle;
    end
    return block_volts(N, column, n_row, $exp((low + high) / 2.0));
  endfunction

  function automatic void set_challenge(input int p, input int n);
    if (p < 0 || p >= ROWS || n < 0 || n >= ROWS)
      $fatal(1, "np_model: challenge p-row %0d, n-row %0d is outside the array", p, n);
    if (p != p_row || n != n_row || !solved) begin
      require_array();
      p_row = p;
      n_row = n;
      for (int column = 0; column < COLUMNS; column++) bitline_volts[column] = solve_bitline(column);
      solved = 1;
    end
  endfunction

  function automatic real bitline(input int column);
    if (!solved) $fatal(1, "np_model: no challenge applied");
    return bitline_volts[column];
  endfunction

  // COMPARATOR EQUATIONS
  function automatic real flip_mv(input int sign, input int magnitude);
    return offset_mv + (sign ? trim_p_mv[magnitude] : trim_n_mv[magnitude]);
  endfunction

  function automatic logic compare(input real difference_mv, input int sign, input int magnitude);
    return difference_mv > flip_mv(sign, magnitude);
  endfunction

  // The code that np_ctrl's search ends on when every vote agrees: the sign of a read at code 0 with equal
  // inputs, then the largest magnitude, bit by bit from the top, that keeps that sign.
  task automatic calibrate();
    int magnitude;
    require_comparator();
    code_sign = compare(0.0, 0, 0);
    magnitude = 0;
    for (int bit_value = 8; bit_value >= 1; bit_value /= 2)
      if (compare(0.0, code_sign, magnitude | bit_value) == code_sign) magnitude |= bit_value;
    code_magnitude = magnitude;
    last_pair = -1;
  endtask

  // Pair k compares bitlines k and k+1; pair 7 reads the last pair again.
  function automatic logic read(input int pair);
    int chosen;
    if (pair < 0 || pair > 7) $fatal(1, "np_model: pair %0d is outside 0 to 7", pair);
    chosen = pair == 7 ? last_pair : pair;
    if (chosen < 0) $fatal(1, "np_model: pair 7 with no earlier pair");
    last_pair = chosen;
    require_comparator();
    return compare((bitline(chosen) - bitline(chosen + 1)) * 1e3, code_sign, code_magnitude);
  endfunction

  // PINS
  // The comparator decides from what its inputs hold at the rising edge of clk and keeps its decision while
  // clk is low, as its SR latch does. A challenge with no row or two rows is refused: dout goes unknown.
  function automatic int one_hot(input logic [15:0] lines);
    if ($isunknown(lines) || $countones(lines) != 1) return -1;
    for (int index = 0; index < 16; index++) if (lines[index]) return index;
    return -1;
  endfunction

  function automatic logic decide_pins();
    int a, b, p, n, magnitude;
    real difference_mv;
    a = one_hot({8'd0, sel_a});
    b = one_hot({8'd0, sel_b});
    if (a < 0 || b < 0 || $isunknown({trim_p, trim_n, eval})) return 1'bx;
    if (trim_p != 0 && trim_n != 0) return 1'bx;
    magnitude = trim_p != 0 ? trim_p : trim_n;
    difference_mv = 0.0;
    if (eval) begin
      p = one_hot(psel);
      n = one_hot(~nsel_n);
      if (p < 0 || n < 0) begin
        $error("np_model: challenge refused, psel %b nsel_n %b", psel, nsel_n);
        return 1'bx;
      end
      set_challenge(p, n);
      difference_mv = (bitline(a) - bitline(b)) * 1e3;
    end
    require_comparator();
    return compare(difference_mv, trim_p != 0, magnitude);
  endfunction

  always @(posedge clk) begin : evaluation
    logic decision;
    decision = decide_pins();
    #(DECISION_NS) dout = decision;
  end

endmodule
