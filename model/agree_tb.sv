// =============================================================================
// agree_tb.sv   Model integrators on the circuit's held samples
// =============================================================================

module agree_tb;

  import mash_model_pkg::*;

  string parameter_file, in_file, out_file;
  string line, where;
  string field1, field2, field3, field4, field5, field6;
  int    source, sink;
  int    number;
  int    count;
  int    cycles;
  real   held, vref;
  logic  [2:0] bits;
  real   x1p, x1n, x2p, x2n;

  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "agree_tb needs +params=FILE");
    if (!$value$plusargs("in=%s", in_file)) $fatal(1, "agree_tb needs +in=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "agree_tb needs +out=FILE");
    load_parameters(parameter_file);
    if (plusarg_flag("ideal", 0)) make_ideal();

    source = $fopen(in_file, "r");
    if (source == 0) $fatal(1, "cannot open '%s'", in_file);
    sink = $fopen(out_file, "w");
    if (sink == 0) $fatal(1, "cannot write '%s'", out_file);

    // Starting states, split evenly over the two sides
    if ($fgets(line, source) <= 0) $fatal(1, "%s is empty", in_file);
    line  = chomp(line);
    count = $sscanf(line, "%s %s %s", field1, field2, field3);
    if (count != 2 || !is_number(field1, 0) || !is_number(field2, 0))
      $fatal(1, "%s:1: expected 'x1 x2', got '%s'", in_file, line);
    x1p = to_real(field1) / 2.0;
    x1n = -x1p;
    x2p = to_real(field2) / 2.0;
    x2n = -x2p;

    // One ph2 per line
    number = 1;
    cycles = 0;
    while ($fgets(line, source) > 0) begin
      number++;
      line  = chomp(line);
      where = $sformatf("%s:%0d", in_file, number);
      count = $sscanf(line, "%s %s %s %s %s %s", field1, field2, field3, field4, field5, field6);
      if (count <= 0) continue;
      if (count != 5 || !is_number(field1, 0) || !is_number(field2, 0)
          || !is_bit(field3) || !is_bit(field4) || !is_bit(field5))
        $fatal(1, "%s: expected 'held vref d1 d2 d3', got '%s'", where, line);
      held = to_real(field1);
      vref = to_real(field2);
      bits = {field5 == "1", field4 == "1", field3 == "1"};
      integrate_cycle(held, vref, bits, x1p, x1n, x2p, x2n);
      $fdisplay(sink, "%.15e %.15e", x1p - x1n, x2p - x2n);
      cycles++;
    end
    if (cycles == 0) $fatal(1, "%s holds no cycles", in_file);

    $fclose(source);
    $fclose(sink);
    $display("agree_tb: %0d cycles to %s, %0d integrator steps held at the rail", cycles, out_file, rail_hits);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Line readers
  // ---------------------------------------------------------------------------
  function automatic real to_real(input string token);
    real parsed;
    void'($sscanf(token, "%f", parsed));
    return parsed;
  endfunction

  function automatic bit is_bit(input string token);
    return token == "0" || token == "1";
  endfunction

endmodule
