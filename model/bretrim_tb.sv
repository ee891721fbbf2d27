// Testbench that sweeps the bretrim model over every code and writes the pin current.
`timescale 1ns / 1ps

module bretrim_tb;

  localparam real HALF_PERIOD = 50.0;  // 10 MHz CLK
  localparam real SAMPLE      = 10.0;  // after the loading edge
  localparam int  RESET_CLOCKS = 3;

  real        vdd    = 1.8;
  real        vss    = 0.0;
  real        iref   = 16.0e-6;
  real        iled_v = 1.5;
  real        iled;
  logic [4:0] trim   = 5'd16;
  logic [9:0] code   = '0;
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;

  bretrim dut (
    .vdd    (vdd),
    .vss    (vss),
    .iref   (iref),
    .trim   (trim),
    .code   (code),
    .clk    (clk),
    .rst_n  (rst_n),
    .iled_v (iled_v),
    .iled   (iled)
  );

  always #(HALF_PERIOD) clk = ~clk;

  initial begin
    string params;
    string out;
    int    trim_code;
    int    file;

    // SETTINGS
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "bretrim_tb: +params=FILE is missing");
    if (!$value$plusargs("out=%s", out))
      $fatal(1, "bretrim_tb: +out=FILE is missing");
    if ($value$plusargs("trim=%d", trim_code)) begin
      if (trim_code < 0 || trim_code > 31)
        $fatal(1, "bretrim_tb: +trim=%0d is not 0 to 31", trim_code);
      trim = trim_code[4:0];
    end
    void'($value$plusargs("vpin=%f", iled_v));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("iref=%f", iref));

    dut.load_parameters(params);
    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "bretrim_tb: cannot write %s", out);

    // RESET
    repeat (RESET_CLOCKS) @(negedge clk);
    rst_n = 1'b1;

    // SWEEP
    for (int value = 0; value < 1024; value++) begin
      @(negedge clk);
      code = value[9:0];
      @(posedge clk);
      #(SAMPLE);
      $fdisplay(file, "%0d %.17e", value, iled);
    end

    $fclose(file);
    $finish(0);
  end

endmodule
