// Real-number model of the bretrim macro, which gives the ILED current from the retimed code, trims and reference.
module bretrim (
  input  real        vdd,     // V
  input  real        vss,     // V
  input  real        iref,    // A, sourced into IREF
  input  logic [4:0] trim,
  input  logic [6:0] mtrim0,
  input  logic [6:0] mtrim1,
  input  logic [6:0] mtrim2,
  input  logic [6:0] mtrim3,
  input  logic [9:0] code,
  input  logic       clk,
  input  logic       rst_n,
  input  real        iled_v,  // V, ILED pin
  output real        iled     // A, sunk into ILED
);

  localparam int  POINTS   = 8;   // input currents of each mirror table
  localparam int  TABLES   = 3;   // MTRIM 0, 64 and 127
  localparam int  CELLS    = 4 * TABLES * POINTS;
  localparam int  FIRST_INPUT  = 30;
  localparam int  FIRST_OUTPUT = FIRST_INPUT + POINTS;
  localparam int  ENTRIES  = FIRST_OUTPUT + CELLS;
  localparam real VDD_MIN  = 1.62;
  localparam real VDD_MAX  = 1.98;

  // PARAMETERS
  // Nominal values until load_parameters() reads a measured set: every mirror 25 x (input + pre-bias).
  real iref_ref    = 16.0e-6;  // A, IREF at which the tables were measured
  real trim_ref    = 16.0;     // TRIM at which the tables were measured
  real vref        = 1.5;      // V, pin voltage of the tables
  real prebias     = 2.0e-6;   // A, mirror input pre-bias, which scales with the unit current
  real segment     [1:15];     // A, S1..S15
  real bit_group   [0:5];      // A, B0..B5
  real spare       = 1.0e-6;   // A, always in D3
  real conductance [0:3];      // 1/V, relative output change per volt of pin
  real table_input [0:POINTS-1];  // A, mirror input of each table point

  // Each table point (mirror k, MTRIM table t, point i) sits at index (k * TABLES + t) * POINTS + i.
  real root   [0:POINTS-1];  // sqrt(A), square root of M1's current at each point
  real ratio  [0:CELLS-1];   // output over M1's current
  real second [0:CELLS-1];   // spline second derivative of ratio against root

  initial begin
    for (int j = 1; j <= 15; j++)
      segment[j] = 64.0e-6;
    for (int i = 0; i < 6; i++)
      bit_group[i] = real'(1 << i) * 1.0e-6;
    for (int k = 0; k < 4; k++)
      conductance[k] = 0.0;
    for (int i = 0; i < POINTS; i++) begin
      table_input[i] = real'(i) * 40.0e-6;
      root[i] = $sqrt(table_input[i] + prebias);
    end
    for (int n = 0; n < CELLS; n++) begin
      ratio[n]  = 25.0;
      second[n] = 0.0;
    end
  end

  // DECODER
  logic [15:1]     seg;
  logic [5:0][4:0] lsel;

  bretrim_decoder decoder (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .seg   (seg),
    .lsel  (lsel)
  );

  // SUPPLY CHECK
  bit supply_warned = 1'b0;

  always @(vdd, vss)
    if (!supply_warned && (vdd - vss < VDD_MIN || vdd - vss > VDD_MAX)) begin
      supply_warned = 1'b1;
      $warning("bretrim: VDD - VSS = %0.3f V is outside the %0.2f to %0.2f V supply range",
               vdd - vss, VDD_MIN, VDD_MAX);
    end

  // MIRROR TRANSFER
  function automatic int table_code(int t);
    return t == 0 ? 0 : t == 1 ? 64 : 127;
  endfunction

  // Natural cubic spline of ratio against root within one table, extended by its end slopes.
  function automatic real spline(int first, real at);
    int  i;
    real step;
    real lower;
    real upper;

    if (at <= root[0]) begin
      step = root[1] - root[0];
      return ratio[first] + (at - root[0]) * ((ratio[first + 1] - ratio[first]) / step
                                              - step * (2.0 * second[first] + second[first + 1]) / 6.0);
    end
    if (at >= root[POINTS - 1]) begin
      step = root[POINTS - 1] - root[POINTS - 2];
      return ratio[first + POINTS - 1] + (at - root[POINTS - 1])
             * ((ratio[first + POINTS - 1] - ratio[first + POINTS - 2]) / step
                + step * (second[first + POINTS - 2] + 2.0 * second[first + POINTS - 1]) / 6.0);
    end
    i = 0;
    while (at > root[i + 1])
      i++;
    step  = root[i + 1] - root[i];
    lower = (root[i + 1] - at) / step;
    upper = (at - root[i]) / step;
    return lower * ratio[first + i] + upper * ratio[first + i + 1]
           + ((lower * lower * lower - lower) * second[first + i]
              + (upper * upper * upper - upper) * second[first + i + 1]) * step * step / 6.0;
  endfunction

  // Output of mirror k, in A at the pin voltage vref, for M1's current (input plus pre-bias).
  // The trim moves M2's gate by a voltage linear in its code, so the log of the ratio is
  // taken as a quadratic through the three tables.
  function automatic real mirror_output(int k, real m1_current, int mtrim);
    real at;
    real log_ratio = 0.0;
    real weight;

    at = $sqrt(m1_current);
    for (int t = 0; t < TABLES; t++) begin
      weight = 1.0;
      for (int other = 0; other < TABLES; other++)
        if (other != t)
          weight *= real'(mtrim - table_code(other)) / real'(table_code(t) - table_code(other));
      log_ratio += weight * $ln(spline((k * TABLES + t) * POINTS, at));
    end
    return $exp(log_ratio) * m1_current;
  endfunction

  // PIN CURRENT
  real scale;  // unit current against its measurement

  always @* begin : pin_current
    logic [29:0] ways;          // lsel flattened, bit 5i + k steers B<i> to IN<k>
    real         mirror_in [0:3];  // A, IN0..IN3
    int          codes [0:3];

    // A set TRIM bit takes 1/8 unit out of the 18 - trim/8 unit input diode.
    scale = (128.0 / (144.0 - real'(trim))) / (128.0 / (144.0 - trim_ref)) * iref / iref_ref;

    codes[0] = mtrim0;
    codes[1] = mtrim1;
    codes[2] = mtrim2;
    codes[3] = mtrim3;
    ways = lsel;
    for (int k = 0; k < 4; k++)
      mirror_in[k] = 0.0;
    for (int j = 1; j <= 15; j++)
      if (seg[j])
        mirror_in[(j - 1) / 4] += segment[j] * scale;
    for (int i = 0; i < 6; i++)
      for (int k = 0; k < 4; k++)
        if (ways[5 * i + k])
          mirror_in[k] += bit_group[i] * scale;

    iled = 0.0;
    for (int k = 0; k < 4; k++)
      iled += mirror_output(k, mirror_in[k] + prebias * scale, codes[k]) * (1.0 + conductance[k] * (iled_v - vref));
  end

  // PARAMETER FILE
  function automatic string entry_name(int index);
    int place;

    if (index == 0)
      return "iref_ref";
    if (index == 1)
      return "trim_ref";
    if (index == 2)
      return "vref";
    if (index == 3)
      return "prebias";
    if (index < 19)
      return $sformatf("group S%0d", index - 3);
    if (index < 25)
      return $sformatf("group B%0d", index - 19);
    if (index == 25)
      return "group SPARE";
    if (index < FIRST_INPUT)
      return $sformatf("conductance %0d", index - 26);
    if (index < FIRST_OUTPUT)
      return $sformatf("input %0d", index - FIRST_INPUT);
    place = index - FIRST_OUTPUT;
    return $sformatf("output %0d %0d %0d", place / (TABLES * POINTS), table_code(place / POINTS % TABLES), place % POINTS);
  endfunction

  // A decimal literal: sign, digits with at most one point, optional exponent.
  function automatic bit is_number(string text);
    int  position = 0;
    int  mantissa_digits = 0;
    int  exponent_digits = 0;
    bit  point = 1'b0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len()) begin
      if (text[position] >= "0" && text[position] <= "9")
        mantissa_digits++;
      else if (text[position] == "." && !point)
        point = 1'b1;
      else
        break;
      position++;
    end
    if (mantissa_digits == 0)
      return 1'b0;
    if (position == text.len())
      return 1'b1;

    if (text[position] != "e" && text[position] != "E")
      return 1'b0;
    position++;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      exponent_digits++;
      position++;
    end
    return exponent_digits > 0 && position == text.len();
  endfunction

  // Second derivatives of the natural spline through one table, by the tridiagonal sweep.
  task automatic fit_spline(int first);
    real diagonal [0:POINTS-1];
    real right    [0:POINTS-1];
    real factor;

    diagonal[0] = 1.0;
    right[0]    = 0.0;
    for (int i = 1; i < POINTS - 1; i++) begin
      diagonal[i] = 2.0 * (root[i + 1] - root[i - 1]);
      right[i]    = 6.0 * ((ratio[first + i + 1] - ratio[first + i]) / (root[i + 1] - root[i])
                           - (ratio[first + i] - ratio[first + i - 1]) / (root[i] - root[i - 1]));
      if (i > 1) begin
        factor = (root[i] - root[i - 1]) / diagonal[i - 1];
        diagonal[i] -= factor * (root[i] - root[i - 1]);
        right[i]    -= factor * right[i - 1];
      end
    end
    second[first] = 0.0;
    second[first + POINTS - 1] = 0.0;
    for (int i = POINTS - 2; i > 0; i--)
      second[first + i] = (right[i] - (root[i + 1] - root[i]) * second[first + i + 1]) / diagonal[i];
  endtask

  task automatic load_parameters(input string path);
    int    file;
    int    line_number = 0;
    int    count;
    int    found;
    int    hash;
    string line;
    string name;
    string first;
    string second_word;
    string third;
    string fourth;
    string extra;
    string key;
    string value_text;
    real   value;
    real   values [0:ENTRIES-1];
    bit    seen [0:ENTRIES-1];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "bretrim: cannot open parameter file %s", path);

    for (int n = 0; n < ENTRIES; n++)
      seen[n] = 1'b0;

    while ($fgets(line, file)) begin
      line_number++;

      // Cut the comment before splitting, so a '#' glued to a value is not part of it.
      hash = line.len();
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#" && hash == line.len())
          hash = position;
      line = line.substr(0, hash - 1);

      // Icarus has no arrays of strings, so the words are six variables.
      name        = "";
      first       = "";
      second_word = "";
      third       = "";
      fourth      = "";
      extra       = "";
      count = $sscanf(line, "%s %s %s %s %s %s", name, first, second_word, third, fourth, extra);
      if (count <= 0)
        continue;
      if (count == 1 || count == 4 || count > 5)
        $fatal(1, "bretrim: %s line %0d: expected 'name value', 'name index value' or 'output mirror code point value'",
               path, line_number);

      // Icarus gets the conditional operator wrong on strings.
      if (count == 2) begin
        key        = name;
        value_text = first;
      end else if (count == 3) begin
        key        = {name, " ", first};
        value_text = second_word;
      end else begin
        key        = {name, " ", first, " ", second_word, " ", third};
        value_text = fourth;
      end

      found = -1;
      for (int n = 0; n < ENTRIES; n++)
        if (entry_name(n) == key)
          found = n;
      if (found < 0)
        $fatal(1, "bretrim: %s line %0d: unknown entry '%s'", path, line_number, key);
      if (seen[found])
        $fatal(1, "bretrim: %s line %0d: '%s' given twice", path, line_number, key);
      if (!is_number(value_text))
        $fatal(1, "bretrim: %s line %0d: '%s' is not a number", path, line_number, value_text);
      value = value_text.atoreal();
      if (value - value != 0.0)
        $fatal(1, "bretrim: %s line %0d: '%s' is not finite", path, line_number, value_text);

      seen[found]   = 1'b1;
      values[found] = value;
    end
    $fclose(file);

    for (int n = 0; n < ENTRIES; n++)
      if (!seen[n])
        $fatal(1, "bretrim: %s: '%s' is missing", path, entry_name(n));
    if (values[0] <= 0.0)
      $fatal(1, "bretrim: %s: iref_ref must be positive", path);
    if (values[1] < 0.0 || values[1] > 31.0 || values[1] != real'(int'(values[1])))
      $fatal(1, "bretrim: %s: trim_ref must be a TRIM code, 0 to 31", path);
    if (values[3] <= 0.0)
      $fatal(1, "bretrim: %s: prebias must be positive", path);
    if (values[FIRST_INPUT] < 0.0)
      $fatal(1, "bretrim: %s: input 0 must not be negative", path);
    for (int i = 1; i < POINTS; i++)
      if (values[FIRST_INPUT + i] <= values[FIRST_INPUT + i - 1])
        $fatal(1, "bretrim: %s: input %0d must be above input %0d", path, i, i - 1);
    for (int n = 0; n < CELLS; n++)
      if (values[FIRST_OUTPUT + n] <= 0.0)
        $fatal(1, "bretrim: %s: '%s' must be positive", path, entry_name(FIRST_OUTPUT + n));

    // Assign only a complete, checked set.
    iref_ref = values[0];
    trim_ref = values[1];
    vref     = values[2];
    prebias  = values[3];
    for (int j = 1; j <= 15; j++)
      segment[j] = values[3 + j];
    for (int i = 0; i < 6; i++)
      bit_group[i] = values[19 + i];
    spare = values[25];
    for (int k = 0; k < 4; k++)
      conductance[k] = values[26 + k];
    for (int i = 0; i < POINTS; i++) begin
      table_input[i] = values[FIRST_INPUT + i];
      root[i] = $sqrt(table_input[i] + prebias);
    end
    for (int n = 0; n < CELLS; n++)
      ratio[n] = values[FIRST_OUTPUT + n] / (table_input[n % POINTS] + prebias);
    for (int table_index = 0; table_index < 4 * TABLES; table_index++)
      fit_spline(table_index * POINTS);
  endtask

endmodule
