// Real-number model of the bretrim macro, which gives the ILED current from the retimed code, trim and reference.
module bretrim (
  input  real        vdd,     // V
  input  real        vss,     // V
  input  real        iref,    // A, sourced into IREF
  input  logic [4:0] trim,
  input  logic [9:0] code,
  input  logic       clk,
  input  logic       rst_n,
  input  real        iled_v,  // V, ILED pin
  output real        iled     // A, sunk into ILED
);

  localparam int  ENTRIES  = 37;
  localparam real VDD_MIN  = 1.62;
  localparam real VDD_MAX  = 1.98;

  // PARAMETERS
  // Nominal values until load_parameters() reads a measured set.
  real iref_ref    = 16.0e-6;  // A, IREF at which the groups were measured
  real trim_ref    = 16.0;     // TRIM at which the groups were measured
  real vref        = 1.5;      // V, pin voltage of the ratio and pre-bias measurement
  real segment     [1:15];     // A, S1..S15
  real bit_group   [0:5];      // A, B0..B5
  real spare       = 1.0e-6;   // A, always in D3
  real ratio       [0:3];
  real prebias     [0:3];      // A, mirror input pre-bias
  real conductance [0:3];      // 1/V, relative output change per volt of pin

  initial begin
    for (int j = 1; j <= 15; j++)
      segment[j] = 64.0e-6;
    for (int i = 0; i < 6; i++)
      bit_group[i] = real'(1 << i) * 1.0e-6;
    for (int k = 0; k < 4; k++) begin
      ratio[k]       = 25.0;
      prebias[k]     = 2.0e-6;
      conductance[k] = 0.0;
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

  // PIN CURRENT
  real scale;  // unit current against its measurement

  always @* begin : pin_current
    logic [29:0] ways;          // lsel flattened, bit 5i + k steers B<i> to IN<k>
    real         mirror_in [0:3];  // A, IN0..IN3

    // A set TRIM bit takes 1/8 unit out of the 18 - trim/8 unit input diode.
    scale = (128.0 / (144.0 - real'(trim))) / (128.0 / (144.0 - trim_ref)) * iref / iref_ref;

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
      iled += ratio[k] * (mirror_in[k] + prebias[k] * scale) * (1.0 + conductance[k] * (iled_v - vref));
  end

  // PARAMETER FILE
  function automatic string entry_name(int index);
    if (index == 0)
      return "iref_ref";
    if (index == 1)
      return "trim_ref";
    if (index == 2)
      return "vref";
    if (index < 18)
      return $sformatf("group S%0d", index - 2);
    if (index < 24)
      return $sformatf("group B%0d", index - 18);
    if (index == 24)
      return "group SPARE";
    if (index < 29)
      return $sformatf("ratio %0d", index - 25);
    if (index < 33)
      return $sformatf("prebias %0d", index - 29);
    return $sformatf("conductance %0d", index - 33);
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

  task automatic load_parameters(input string path);
    int    file;
    int    line_number = 0;
    int    count;
    int    found;
    int    hash;
    string line;
    string name;
    string index;
    string third;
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

      // Icarus has no arrays of strings, so the words are four variables.
      name  = "";
      index = "";
      third = "";
      extra = "";
      count = $sscanf(line, "%s %s %s %s", name, index, third, extra);
      if (count <= 0)
        continue;
      if (count == 1 || count > 3)
        $fatal(1, "bretrim: %s line %0d: expected 'name value' or 'name index value'", path, line_number);

      // Icarus gets the conditional operator wrong on strings.
      if (count == 2) begin
        key        = name;
        value_text = index;
      end else begin
        key        = {name, " ", index};
        value_text = third;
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

    // Assign only a complete, checked set.
    iref_ref = values[0];
    trim_ref = values[1];
    vref     = values[2];
    for (int j = 1; j <= 15; j++)
      segment[j] = values[2 + j];
    for (int i = 0; i < 6; i++)
      bit_group[i] = values[18 + i];
    spare = values[24];
    for (int k = 0; k < 4; k++) begin
      ratio[k]       = values[25 + k];
      prebias[k]     = values[29 + k];
      conductance[k] = values[33 + k];
    end
  endtask

endmodule
