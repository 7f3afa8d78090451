// ============================================================================
// yelquant_model.sv    Real-number model of the analog core
// ============================================================================

`timescale 1ns / 1ps

module yelquant_model #(parameter string PARAMETERS = "model.par") (
  input  real        iin,
  input  real        iref,
  input  logic [3:0] trim5, trim4, trim3, trim2, trim1, trim0,
  input  logic [5:0] inj,
  input  logic       cal,
  output logic [5:0] d, db
);

  localparam int NODES = 6;
  localparam int CODES = 16;

  // ==========================================================================
  // Parameters from the block benches
  // ==========================================================================

  // Currents in A at the reference current below, delays in s
  real reference;
  real copy_gain  [NODES];
  real trip       [NODES][CODES];
  real weight     [NODES][NODES];
  real injection  [NODES];
  real delay      [NODES];
  real hysteresis [NODES];
  bit  loaded;

  function automatic void fail(input string message);
    $fatal(1, "yelquant_model: %s: %s", PARAMETERS, message);
  endfunction

  function automatic bit has_prefix(input string text, input string prefix);
    return text.len() > prefix.len() && text.substr(0, prefix.len() - 1) == prefix;
  endfunction

  function automatic void check_index(input string name, input int index, input int size);
    if (index < 0 || index >= size)
      fail($sformatf("%s names an index outside 0 to %0d", name, size - 1));
  endfunction

  // Every name may appear once, so that 136 values are 136 distinct ones.
  string seen [$];

  function automatic void check_once(input string name);
    foreach (seen[i])
      if (seen[i] == name)
        fail($sformatf("%s is given twice", name));
    seen.push_back(name);
  endfunction

  // Icarus' $sscanf stops at a literal after %d, so "K_C" is split here.
  task automatic read_pair(input string text, output int first, output int second,
                           output bit found);
    found = 1'b0;
    for (int i = 1; i < text.len() - 1; i++)
      if (text[i] == "_" && !found)
        found = $sscanf(text.substr(0, i - 1), "%d", first) == 1 &&
                $sscanf(text.substr(i + 1, text.len() - 1), "%d", second) == 1;
  endtask

  initial begin : read_parameters
    int    file, fields, k, j, code, count, line_number;
    string line, name, rest;
    real   value;
    bit    found;

    file = $fopen(PARAMETERS, "r");
    if (file == 0)
      fail("cannot be opened");
    count = 0;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      line_number++;

      // comment stripped
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end

      name = "";
      fields = $sscanf(line, "%s %g %s", name, value, rest);
      if (fields <= 0 || name == "")
        continue;
      if (fields != 2)
        fail($sformatf("line %0d is not a name and a value", line_number));

      check_once(name);
      if (name == "reference")
        reference = value;
      else if (has_prefix(name, "copy_gain_")) begin
        if ($sscanf(name.substr(10, name.len() - 1), "%d", k) != 1)
          fail($sformatf("line %0d: bad name %s", line_number, name));
        check_index(name, k, NODES);
        copy_gain[k] = value;
      end else if (has_prefix(name, "trip_")) begin
        read_pair(name.substr(5, name.len() - 1), k, code, found);
        if (!found)
          fail($sformatf("line %0d: bad name %s", line_number, name));
        check_index(name, k, NODES);
        check_index(name, code, CODES);
        trip[k][code] = value;
      end else if (has_prefix(name, "weight_")) begin
        read_pair(name.substr(7, name.len() - 1), j, k, found);
        if (!found)
          fail($sformatf("line %0d: bad name %s", line_number, name));
        check_index(name, j, NODES);
        check_index(name, k, NODES);
        if (j <= k)
          fail($sformatf("%s: bit %0d steers no weight into node %0d", name, j, k));
        weight[j][k] = value;
      end else if (has_prefix(name, "injection_")) begin
        if ($sscanf(name.substr(10, name.len() - 1), "%d", k) != 1)
          fail($sformatf("line %0d: bad name %s", line_number, name));
        check_index(name, k, NODES);
        injection[k] = value;
      end else if (has_prefix(name, "delay_")) begin
        if ($sscanf(name.substr(6, name.len() - 1), "%d", k) != 1)
          fail($sformatf("line %0d: bad name %s", line_number, name));
        check_index(name, k, NODES);
        delay[k] = value;
      end else if (has_prefix(name, "hysteresis_")) begin
        if ($sscanf(name.substr(11, name.len() - 1), "%d", k) != 1)
          fail($sformatf("line %0d: bad name %s", line_number, name));
        check_index(name, k, NODES);
        hysteresis[k] = value;
      end else
        fail($sformatf("line %0d: unknown name %s", line_number, name));
      count++;
    end
    $fclose(file);

    // one reference, 6 gains, 96 trips, 15 weights, 6 groups, 6 delays, 6 hysteresis widths
    if (count != 1 + NODES + NODES * CODES + NODES * (NODES - 1) / 2 + 3 * NODES)
      fail($sformatf("holds %0d values, not 136 distinct ones", count));
    if (!(reference > 0.0))
      fail("reference is not positive");
    for (int i = 0; i < NODES; i++) begin
      if (!(delay[i] > 0.0))
        fail($sformatf("delay_%0d is not positive", i));
      if (!(hysteresis[i] >= 0.0))
        fail($sformatf("hysteresis_%0d is negative", i));
    end
    loaded = 1'b1;
  end

  // ==========================================================================
  // Input and scaling
  // ==========================================================================

  // Every current of the core is ratioed to IREF by unit count.
  real scale;
  real input_current;
  real injected;

  always @(iref, loaded)
    scale = loaded ? iref / reference : 0.0;

  // CAL isolates IIN and feeds the mirror from the injection groups.
  always @(iin, inj, cal, scale) begin
    injected = 0.0;
    for (int k = 0; k < NODES; k++)
      if (inj[k])
        injected += injection[k] * scale;
    input_current = cal ? injected : iin;
  end

  // ==========================================================================
  // Comparison nodes
  // ==========================================================================

  logic [3:0] trim [NODES];
  assign trim[5] = trim5;
  assign trim[4] = trim4;
  assign trim[3] = trim3;
  assign trim[2] = trim2;
  assign trim[1] = trim1;
  assign trim[0] = trim0;

  initial d = '0;
  assign db = ~d;

  // Each comparator is a Schmitt trigger about its trip. The trip read at
  // the held trip voltage has the feedback half steered, so it lies in the
  // middle of the hysteresis, and an unknown decision compares there.
  for (genvar k = 0; k < NODES; k++) begin : node
    real  current;
    real  threshold;
    real  half_width;
    logic above;

    // copy less the weights steered in by the higher decisions
    always @(input_current, scale, d, trim[k]) begin
      current = copy_gain[k] * input_current;
      for (int j = k + 1; j < NODES; j++)
        if (d[j])
          current -= weight[j][k] * scale;
      if ($isunknown(trim[k]) || $isunknown(d >> (k + 1))) begin
        threshold = 0.0;
        above = 1'bx;
      end else begin
        threshold = trip[k][trim[k]] * scale;
        half_width = hysteresis[k] * scale / 2.0;
        case (d[k])
          1'b0:    above = current > threshold + half_width;
          1'b1:    above = current >= threshold - half_width;
          default: above = current > threshold;
        endcase
      end
    end

    // decision after the comparator's own delay, in both directions
    always @(above)
      if (loaded)
        d[k] <= #(delay[k] * 1e9) above;
  end

endmodule
