// Testbench that reads the bretrim model's pin current on both sides of the loading edges.
`timescale 1ns / 1ps

module bretrim_latency_tb;

  localparam real HALF_PERIOD = 50.0;
  localparam real EARLY       = 1.0;  // before and after the rising edge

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

  // One code on the falling edge, read just before and just after the next rising edge.
  task automatic step(int value, string name);
    @(negedge clk);
    code = value[9:0];
    #(HALF_PERIOD - EARLY);
    $display("%s_before = %.17e", name, iled);
    #(2 * EARLY);
    $display("%s_after = %.17e", name, iled);
  endtask

  initial begin
    step(1023, "in_reset");
    @(negedge clk);
    rst_n = 1'b1;
    code  = '0;
    step(1023, "rise");
    step(255, "fall");
    step(256, "handoff");
    $finish(0);
  end

endmodule
