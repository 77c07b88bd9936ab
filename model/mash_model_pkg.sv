// =============================================================================
// mash_model_pkg.sv   Parameters and integrator equation of the model
// =============================================================================

package mash_model_pkg;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real C1              = 0.5;
  localparam real C2              = 0.75;
  localparam real A1              = 4.0;
  localparam real A2              = 8.0 / 3.0;
  localparam real FULL_SCALE      = 1.2;      // V peak, differential
  localparam int  OSR             = 32;
  localparam int  NEWTON_STEPS    = 100;
  localparam real TOLERANCE       = 1e-13;    // V
  localparam real RAIL_MARGIN     = 1e-12;    // of vsat/2
  localparam int  PARAMETER_COUNT = 39;

  // ---------------------------------------------------------------------------
  // Parameter values
  // ---------------------------------------------------------------------------
  real vrefp, vrefn;
  real cu1p, cu2p, cu3p, cu1n, cu2n, cu3n;
  real ci1p, ci1n, cp1p, cp1n;
  real cs2p, cs2n, ci2p, ci2n, cp2p, cp2n;
  real gain1, vsat1, gain2, vsat2;
  real wup, wun, w1p, w1n, w2p, w2n;
  real thq1, thq2, thq3;
  real thf1, thf2, thf3, thf4, thf5, thf6, thf7;
  real noise_uv;

  bit  ideal_integrators;
  int  rail_hits;

  real   value           [PARAMETER_COUNT];
  bit    seen            [PARAMETER_COUNT];
  string parameter_names [PARAMETER_COUNT];

  // ---------------------------------------------------------------------------
  // Nominal set
  // ---------------------------------------------------------------------------
  // Every name of the parameter file appears here once, so this list also
  // decides which names a file must hold.
  function automatic string nominal_line(input int index);
    case (index)
      0:  return "vrefp     1.65           nominal";
      1:  return "vrefn     0.15           nominal";
      2:  return "cu1p      333.3e-15      nominal";
      3:  return "cu2p      333.3e-15      nominal";
      4:  return "cu3p      333.3e-15      nominal";
      5:  return "cu1n      333.3e-15      nominal";
      6:  return "cu2n      333.3e-15      nominal";
      7:  return "cu3n      333.3e-15      nominal";
      8:  return "ci1p      2e-12          nominal";
      9:  return "ci1n      2e-12          nominal";
      10: return "cp1p      0.3e-12        nominal";
      11: return "cp1n      0.3e-12        nominal";
      12: return "cs2p      250e-15        nominal";
      13: return "cs2n      250e-15        nominal";
      14: return "ci2p      333.3e-15      nominal";
      15: return "ci2n      333.3e-15      nominal";
      16: return "cp2p      0.1e-12        nominal";
      17: return "cp2n      0.1e-12        nominal";
      18: return "gain1     2500           nominal";
      19: return "vsat1     2.4            nominal";
      20: return "gain2     2500           nominal";
      21: return "vsat2     2.4            nominal";
      22: return "wup       0.12           nominal";
      23: return "wun       0.12           nominal";
      24: return "w1p       0.48           nominal";
      25: return "w1n       0.48           nominal";
      26: return "w2p       0.32           nominal";
      27: return "w2n       0.32           nominal";
      28: return "thq1      -0.12          nominal";
      29: return "thq2      0              nominal";
      30: return "thq3      0.12           nominal";
      31: return "thf1      -0.2109375     nominal";
      32: return "thf2      -0.140625      nominal";
      33: return "thf3      -0.0703125     nominal";
      34: return "thf4      0              nominal";
      35: return "thf5      0.0703125      nominal";
      36: return "thf6      0.140625       nominal";
      37: return "thf7      0.2109375      nominal";
      38: return "noise_uv  35             nominal";
      default: return "";
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Text checks
  // ---------------------------------------------------------------------------
  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Decimal or exponent notation, or a plain integer with integer_only set
  function automatic bit is_number(input string text, input bit integer_only);
    int position = 0;
    int digits   = 0;
    int length   = text.len();

    if (position < length && (text[position] == "+" || text[position] == "-")) position++;
    while (position < length && is_digit(text[position])) begin position++; digits++; end
    if (!integer_only && position < length && text[position] == ".") begin
      position++;
      while (position < length && is_digit(text[position])) begin position++; digits++; end
    end
    if (digits == 0) return 0;

    if (!integer_only && position < length && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < length && (text[position] == "+" || text[position] == "-")) position++;
      while (position < length && is_digit(text[position])) begin position++; digits++; end
      if (digits == 0) return 0;
    end
    return position == length;
  endfunction

  function automatic string chomp(input string line);
    int length = line.len();
    while (length > 0 && (line[length - 1] == "\n" || line[length - 1] == "\r")) length--;
    if (length == 0) return "";
    return line.substr(0, length - 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Plusargs
  // ---------------------------------------------------------------------------
  function automatic real plusarg_real(input string name, input real fallback);
    string text;
    real   number;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text, 0)) $fatal(1, "+%s=%s is not a number", name, text);
    void'($sscanf(text, "%f", number));
    return number;
  endfunction

  function automatic int plusarg_int(input string name, input int fallback);
    string text;
    int    number;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text, 1)) $fatal(1, "+%s=%s is not an integer", name, text);
    void'($sscanf(text, "%d", number));
    return number;
  endfunction

  function automatic bit plusarg_flag(input string name, input bit fallback);
    int number = plusarg_int(name, int'(fallback));
    if (number != 0 && number != 1) $fatal(1, "+%s=%0d must be 0 or 1", name, number);
    return number == 1;
  endfunction

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  // Names are taken from nominal_line once, into a table. A lookup through
  // nominal_line itself grows Verilator's C++ output to 22 MB.
  task automatic index_names();
    string name;
    for (int index = 0; index < PARAMETER_COUNT; index++) begin
      void'($sscanf(nominal_line(index), "%s", name));
      parameter_names[index] = name;
    end
  endtask

  function automatic int parameter_index(input string name);
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (parameter_names[index] == name) return index;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    int index = parameter_index(name);
    if (index < 0) $fatal(1, "no parameter named %s", name);
    return value[index];
  endfunction

  // Each count is tried on its own because Verilator's $sscanf returns -1,
  // not the count matched, when the line ends before the last conversion.
  function automatic int word_count(input string line);
    string first, second, third, fourth;
    if ($sscanf(line, "%s %s %s %s", first, second, third, fourth) == 4) return 4;
    if ($sscanf(line, "%s %s %s", first, second, third) == 3) return 3;
    if ($sscanf(line, "%s %s", first, second) == 2) return 2;
    if ($sscanf(line, "%s", first) == 1) return 1;
    return 0;
  endfunction

  task automatic store_line(input string line, input string where);
    string name, number;
    int    count;
    int    index;

    count = word_count(line);
    void'($sscanf(line, "%s %s", name, number));
    if (count == 0 || name.substr(0, 0) == "#") return;
    if (count != 3 || !is_number(number, 0))
      $fatal(1, "%s: expected 'name value source', got '%s'", where, line);

    index = parameter_index(name);
    if (index < 0) $fatal(1, "%s: unknown parameter in '%s'", where, line);
    if (seen[index]) $fatal(1, "%s: repeated parameter in '%s'", where, line);
    void'($sscanf(number, "%f", value[index]));
    seen[index] = 1;
  endtask

  task automatic check_ascending(input string names, input real low, input real high);
    if (!(low < high)) $fatal(1, "parameters %s are not ascending (%g, %g)", names, low, high);
  endtask

  task automatic check_positive(input string name, input real number);
    if (!(number > 0.0)) $fatal(1, "parameter %s must be positive, got %g", name, number);
  endtask

  task automatic check_not_negative(input string name, input real number);
    if (!(number >= 0.0)) $fatal(1, "parameter %s must not be negative, got %g", name, number);
  endtask

  task automatic apply_values();
    vrefp    = value_of("vrefp");
    vrefn    = value_of("vrefn");
    cu1p     = value_of("cu1p");
    cu2p     = value_of("cu2p");
    cu3p     = value_of("cu3p");
    cu1n     = value_of("cu1n");
    cu2n     = value_of("cu2n");
    cu3n     = value_of("cu3n");
    ci1p     = value_of("ci1p");
    ci1n     = value_of("ci1n");
    cp1p     = value_of("cp1p");
    cp1n     = value_of("cp1n");
    cs2p     = value_of("cs2p");
    cs2n     = value_of("cs2n");
    ci2p     = value_of("ci2p");
    ci2n     = value_of("ci2n");
    cp2p     = value_of("cp2p");
    cp2n     = value_of("cp2n");
    gain1    = value_of("gain1");
    vsat1    = value_of("vsat1");
    gain2    = value_of("gain2");
    vsat2    = value_of("vsat2");
    wup      = value_of("wup");
    wun      = value_of("wun");
    w1p      = value_of("w1p");
    w1n      = value_of("w1n");
    w2p      = value_of("w2p");
    w2n      = value_of("w2n");
    thq1     = value_of("thq1");
    thq2     = value_of("thq2");
    thq3     = value_of("thq3");
    thf1     = value_of("thf1");
    thf2     = value_of("thf2");
    thf3     = value_of("thf3");
    thf4     = value_of("thf4");
    thf5     = value_of("thf5");
    thf6     = value_of("thf6");
    thf7     = value_of("thf7");
    noise_uv = value_of("noise_uv");

    check_ascending("vrefn vrefp", vrefn, vrefp);
    foreach (value[index]) begin
      string name = parameter_names[index];
      if (name.substr(0, 1) == "th") continue;
      if (name.substr(0, 1) == "cp" || name == "noise_uv" || name.substr(0, 3) == "vref")
        check_not_negative(name, value[index]);
      else
        check_positive(name, value[index]);
    end
    check_ascending("thq1 thq2", thq1, thq2);
    check_ascending("thq2 thq3", thq2, thq3);
    check_ascending("thf1 thf2", thf1, thf2);
    check_ascending("thf2 thf3", thf2, thf3);
    check_ascending("thf3 thf4", thf3, thf4);
    check_ascending("thf4 thf5", thf4, thf5);
    check_ascending("thf5 thf6", thf5, thf6);
    check_ascending("thf6 thf7", thf6, thf7);
  endtask

  // An empty path selects the nominal set.
  task automatic load_parameters(input string path);
    string line;
    int    file;
    int    number = 0;

    index_names();
    foreach (seen[index]) seen[index] = 0;
    if (path == "") begin
      for (int index = 0; index < PARAMETER_COUNT; index++)
        store_line(nominal_line(index), "nominal set");
    end else begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "cannot open parameter file '%s'", path);
      while ($fgets(line, file) > 0) begin
        number++;
        store_line(chomp(line), $sformatf("%s:%0d", path, number));
      end
      $fclose(file);
    end

    foreach (seen[index])
      if (!seen[index]) $fatal(1, "%s: parameter %s is missing", path, parameter_names[index]);
    ideal_integrators = 0;
    rail_hits         = 0;
    apply_values();
  endtask

  // ---------------------------------------------------------------------------
  // Ideal integrators
  // ---------------------------------------------------------------------------
  // The units' own errors are kept because they are the DAC errors. Ci1 is
  // scaled so that the mean unit gives exactly c1/3.
  task automatic make_ideal();
    ideal_integrators = 1;
    cp1p = 0.0;
    cp1n = 0.0;
    cp2p = 0.0;
    cp2n = 0.0;
    ci1p = (cu1p + cu2p + cu3p) / C1;
    ci1n = (cu1n + cu2n + cu3n) / C1;
    ci2p = cs2p / C2;
    ci2n = cs2n / C2;
    w1p  = A1 * wup;
    w1n  = A1 * wun;
    w2p  = A2 * wup;
    w2n  = A2 * wun;
  endtask

  // ---------------------------------------------------------------------------
  // Integrator equation
  // ---------------------------------------------------------------------------
  // OTA input error g(vout) of vout = (vsat/2) tanh(gain vin / (vsat/2))
  function automatic real input_error(input real vout, input real gain, input real vsat);
    return vsat / (2.0 * gain) * $atanh(vout / (vsat / 2.0));
  endfunction

  function automatic real input_error_slope(input real vout, input real gain, input real vsat);
    real ratio = vout / (vsat / 2.0);
    return 1.0 / (gain * (1.0 - ratio * ratio));
  endfunction

  // Charge conservation on one side's summing node over ph2:
  //   ci X + (ci + cs + cp) g(X) = ci Xold + (ci + cp) g(Xold) + Q
  // solved by Newton steps kept inside a bisection bracket.
  function automatic real integrate(input real x_old, input real charge, input real c_integrating,
                                    input real c_sampling, input real c_parasitic,
                                    input real gain, input real vsat);
    real rail          = vsat / 2.0 * (1.0 - RAIL_MARGIN);
    real c_summing     = c_integrating + c_sampling + c_parasitic;
    real charge_before = c_integrating * x_old + (c_integrating + c_parasitic) * input_error(x_old, gain, vsat) + charge;
    real low           = -rail;
    real high          = rail;
    real x, x_next, residual, slope;

    if (ideal_integrators) return x_old + charge / c_integrating;

    // Past the rail the summing node leaves its linear range, and the output is
    // held just inside vsat/2 to keep atanh finite.
    if (c_integrating * rail + c_summing * input_error(rail, gain, vsat) <= charge_before) begin
      rail_hits++;
      return rail;
    end
    if (-c_integrating * rail - c_summing * input_error(rail, gain, vsat) >= charge_before) begin
      rail_hits++;
      return -rail;
    end

    x = x_old + charge / c_integrating;
    if (x <= low || x >= high) x = 0.0;
    for (int step = 0; step < NEWTON_STEPS; step++) begin
      residual = c_integrating * x + c_summing * input_error(x, gain, vsat) - charge_before;
      if (residual == 0.0) return x;
      if (residual > 0.0) high = x;
      else low = x;
      slope  = c_integrating + c_summing * input_error_slope(x, gain, vsat);
      x_next = x - residual / slope;
      if (x_next <= low || x_next >= high) x_next = (low + high) / 2.0;
      if (x_next - x < TOLERANCE && x - x_next < TOLERANCE) return x_next;
      x = x_next;
    end
    $fatal(1, "integrator solve did not converge in %0d steps (Xold %g V, Q %g C)", NEWTON_STEPS, x_old, charge);
  endfunction

  // Charge of one side's three units, sampled at the side's input and then
  // connected to the reference by their bits (n side swapped)
  function automatic real dac_charge(input real side, input real u, input real vref, input logic [2:0] bits,
                                     input real cu1, input real cu2, input real cu3);
    real sample = side * u / 2.0;
    real r1     = side * (bits[0] ? vref : -vref) / 2.0;
    real r2     = side * (bits[1] ? vref : -vref) / 2.0;
    real r3     = side * (bits[2] ? vref : -vref) / 2.0;
    return cu1 * (sample - r1) + cu2 * (sample - r2) + cu3 * (sample - r3);
  endfunction

  // ---------------------------------------------------------------------------
  // One ph2
  // ---------------------------------------------------------------------------
  // Integrator 2 takes x1 as it was before this ph2.
  task automatic integrate_cycle(input real u, input real vref, input logic [2:0] bits,
                                 inout real x1p, inout real x1n, inout real x2p, inout real x2n);
    real charge1p = dac_charge(+1.0, u, vref, bits, cu1p, cu2p, cu3p);
    real charge1n = dac_charge(-1.0, u, vref, bits, cu1n, cu2n, cu3n);
    real charge2p = cs2p * x1p;
    real charge2n = cs2n * x1n;
    real common1, common2;

    x1p = integrate(x1p, charge1p, ci1p, cu1p + cu2p + cu3p, cp1p, gain1, vsat1);
    x1n = integrate(x1n, charge1n, ci1n, cu1n + cu2n + cu3n, cp1n, gain1, vsat1);
    x2p = integrate(x2p, charge2p, ci2p, cs2p, cp2p, gain2, vsat2);
    x2n = integrate(x2n, charge2n, ci2n, cs2n, cp2n, gain2, vsat2);

    // common-mode feedback
    // Each CMFB returns its output pair to VCM, so the common-mode part of the
    // charge that unit mismatch leaves on the two sides never accumulates.
    common1 = (x1p + x1n) / 2.0;
    common2 = (x2p + x2n) / 2.0;
    x1p -= common1;
    x1n -= common1;
    x2p -= common2;
    x2n -= common2;
  endtask

endpackage
