// Testbench that sweeps the bretrim model over every code, or answers single readings from its input.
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
  logic [6:0] mtrim0 = 7'd64;
  logic [6:0] mtrim1 = 7'd64;
  logic [6:0] mtrim2 = 7'd64;
  logic [6:0] mtrim3 = 7'd64;
  logic [9:0] code   = '0;
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;

  bretrim dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // Loads one code on the next rising edge and waits until the pin has it.
  task automatic load(int value);
    @(negedge clk);
    code = value[9:0];
    @(posedge clk);
    #(SAMPLE);
  endtask

  function automatic void check_code(int value, int top, string what);
    if (value < 0 || value > top)
      $fatal(1, "bretrim_tb: %s %0d is not 0 to %0d", what, value, top);
  endfunction

  initial begin
    string params;
    string out;
    string line;
    int    setting;
    int    file;
    int    requests;
    int    count;
    int    request [0:5];
    bit    serve;

    // SETTINGS
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "bretrim_tb: +params=FILE is missing");
    serve = $test$plusargs("serve");
    if (!serve && !$value$plusargs("out=%s", out))
      $fatal(1, "bretrim_tb: +out=FILE is missing");
    if ($value$plusargs("trim=%d", setting)) begin
      check_code(setting, 31, "+trim");
      trim = setting[4:0];
    end
    if ($value$plusargs("mtrim0=%d", setting)) begin
      check_code(setting, 127, "+mtrim0");
      mtrim0 = setting[6:0];
    end
    if ($value$plusargs("mtrim1=%d", setting)) begin
      check_code(setting, 127, "+mtrim1");
      mtrim1 = setting[6:0];
    end
    if ($value$plusargs("mtrim2=%d", setting)) begin
      check_code(setting, 127, "+mtrim2");
      mtrim2 = setting[6:0];
    end
    if ($value$plusargs("mtrim3=%d", setting)) begin
      check_code(setting, 127, "+mtrim3");
      mtrim3 = setting[6:0];
    end
    void'($value$plusargs("vpin=%f", iled_v));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("iref=%f", iref));

    dut.load_parameters(params);

    // RESET
    repeat (RESET_CLOCKS) @(negedge clk);
    rst_n = 1'b1;

    // READINGS
    // Each input line 'TRIM MTRIM0 MTRIM1 MTRIM2 MTRIM3 CODE' gets one line 'current A'.
    if (serve) begin
      requests = $fopen("/dev/stdin", "r");
      file = $fopen("/dev/stdout", "w");
      if (requests == 0 || file == 0)
        $fatal(1, "bretrim_tb: cannot open the standard streams");
      $fdisplay(file, "ready");
      $fflush(file);
      while ($fgets(line, requests)) begin
        count = $sscanf(line, "%d %d %d %d %d %d", request[0], request[1], request[2], request[3], request[4], request[5]);
        if (count != 6)
          $fatal(1, "bretrim_tb: expected 'TRIM MTRIM0 MTRIM1 MTRIM2 MTRIM3 CODE', got '%s'", line);
        check_code(request[0], 31, "TRIM");
        for (int k = 1; k <= 4; k++)
          check_code(request[k], 127, "MTRIM");
        check_code(request[5], 1023, "code");
        trim   = request[0][4:0];
        mtrim0 = request[1][6:0];
        mtrim1 = request[2][6:0];
        mtrim2 = request[3][6:0];
        mtrim3 = request[4][6:0];
        load(request[5]);
        $fdisplay(file, "current %.17e", iled);
        $fflush(file);
      end
      $finish(0);
    end

    // SWEEP
    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "bretrim_tb: cannot write %s", out);
    for (int value = 0; value < 1024; value++) begin
      load(value);
      $fdisplay(file, "%0d %.17e", value, iled);
    end

    $fclose(file);
    $finish(0);
  end

endmodule
