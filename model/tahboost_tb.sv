// Runs the tahboost model at the points of a file, with the parameters of
// another, and prints one line for each point:
//   point VIN ILOAD FCLK VOUT IIN EFFICIENCY
// A parameter file holds one "name value" pair a line, each name of the model
// exactly once. A point file holds "vin iload fclk" a line. Anything else in
// either file stops the run.

module tahboost_tb;

  real vin, iload, fclk, vout, iin, efficiency;

  // Icarus crashes on a queue that is local to an automatic task.
  string seen[$];

  tahboost dut (
    .vin(vin), .iload(iload), .fclk(fclk),
    .vout(vout), .iin(iin), .efficiency(efficiency)
  );

  function automatic bit finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
        return line[i] == "#";
    return 1;
  endfunction

  task automatic read_parameters(input string path);
    int file, count;
    string line, name, rest;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot be read", path);
    while ($fgets(line, file)) begin
      if (blank(line)) continue;
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2 || !finite(value)) $fatal(1, "%s: not a parameter line: %s", path, line);
      foreach (seen[i])
        if (seen[i] == name) $fatal(1, "%s: %s given twice", path, name);
      seen.push_back(name);
      dut.configure(name, value);
    end
    $fclose(file);
    if (seen.size() != dut.PARAMETERS)
      $fatal(1, "%s: %0d of the model's %0d parameters given", path, seen.size(), dut.PARAMETERS);
  endtask

  task automatic run_points(input string path);
    int file, count, points;
    string line, rest;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot be read", path);
    while ($fgets(line, file)) begin
      if (blank(line)) continue;
      count = $sscanf(line, "%f %f %f %s", vin, iload, fclk, rest);
      if (count != 3 || !finite(vin) || !finite(iload) || !finite(fclk) || fclk <= 0)
        $fatal(1, "%s: not a point line: %s", path, line);
      #1;
      if (!finite(vout) || !finite(iin) || !finite(efficiency) || dut.t1 <= 0 || dut.t2 <= 0)
        $fatal(1, "no steady state at vin %g, iload %g, fclk %g", vin, iload, fclk);
      $display("point %.12e %.12e %.12e %.12e %.12e %.12e", vin, iload, fclk, vout, iin, efficiency);
      points++;
    end
    $fclose(file);
    if (points == 0) $fatal(1, "%s: no point", path);
  endtask

  initial begin
    string parameters, points;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("points=%s", points)) $fatal(1, "no +points=FILE");
    read_parameters(parameters);
    run_points(points);
    $finish;
  end

endmodule
