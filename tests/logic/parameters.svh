// ============================================================================
// parameters.svh    Reader of the model's parameter file
// ============================================================================

// Included in a module that defines PARAMETERS, NODES and CODES. Currents are
// in A at the reference current, delays in s.

  real reference;
  real copy_gain  [NODES];
  real trip       [NODES][CODES];
  real weight     [NODES][NODES];
  real injection  [NODES];
  real delay      [NODES];
  real hysteresis [NODES];

  // Names are split by hand, because $sscanf reads "3_12" as one number.
  function automatic int field(input string name, input int position);
    int    start = 0;
    int    found = 0;
    string text;
    for (int i = 0; i <= name.len(); i++)
      if (i == name.len() || name[i] == "_") begin
        if (found == position) begin
          text = name.substr(start, i - 1);
          for (int j = 0; j < text.len(); j++)
            if (text[j] < "0" || text[j] > "9")
              $fatal(1, "%m: %s: bad name %s", PARAMETERS, name);
          return text.atoi();
        end
        found++;
        start = i + 1;
      end
    $fatal(1, "%m: %s: bad name %s", PARAMETERS, name);
    return -1;
  endfunction

  task automatic read_parameters();
    int    file;
    int    count;
    string line;
    string name;
    real   value;

    file = $fopen(PARAMETERS, "r");
    if (file == 0)
      $fatal(1, "%m: cannot open %s", PARAMETERS);
    count = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      name = "";
      if ($sscanf(line, "%s %g", name, value) != 2)
        continue;

      if (name == "reference")
        reference = value;
      else if (name.substr(0, 9) == "copy_gain_")
        copy_gain[field(name, 2)] = value;
      else if (name.substr(0, 4) == "trip_")
        trip[field(name, 1)][field(name, 2)] = value;
      else if (name.substr(0, 6) == "weight_")
        weight[field(name, 1)][field(name, 2)] = value;
      else if (name.substr(0, 9) == "injection_")
        injection[field(name, 1)] = value;
      else if (name.substr(0, 5) == "delay_")
        delay[field(name, 1)] = value;
      else if (name.substr(0, 10) == "hysteresis_")
        hysteresis[field(name, 1)] = value;
      else
        $fatal(1, "%m: %s: unknown name %s", PARAMETERS, name);
      count++;
    end
    $fclose(file);

    if (count != 1 + NODES + NODES * CODES + NODES * (NODES - 1) / 2 + 3 * NODES)
      $fatal(1, "%m: %s holds %0d values", PARAMETERS, count);
    if (!(reference > 0.0))
      $fatal(1, "%m: %s: reference is not positive", PARAMETERS);
  endtask
