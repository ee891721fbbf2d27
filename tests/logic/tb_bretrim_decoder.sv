`timescale 1ns / 1ps

module tb_bretrim_decoder;

  import decoder_model::*;

  localparam real HALF_PERIOD  = 50.0;  // 10 MHz CLK
  localparam real SETTLE       = 10.0;  // sample time after a rising edge
  localparam real EARLY        = 1.0;   // latency sample before a rising edge
  localparam int  REPORT_MAX   = 20;
  localparam int  RANDOM_CODES = 2000;

  logic            clk;
  logic            rst_n;
  logic [9:0]      code;
  logic [15:1]     seg;
  logic [5:0][4:0] lsel;

  int failures;
  int checked;
  int reset_unknowns;
  int reported;
  int seed;

  logic [44:0] held;  // outputs the registers should hold now

  bretrim_decoder dut (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .seg   (seg),
    .lsel  (lsel)
  );

  // CLOCK
  initial clk = 1'b0;
  always #(HALF_PERIOD) clk = ~clk;

  function automatic logic [44:0] expected(int value, bit in_reset);
    return {expected_seg(value, in_reset), expected_lsel(value, in_reset)};
  endfunction

  function automatic logic [44:0] observed();
    return {seg, lsel};
  endfunction

  function automatic int bad_bits(logic [44:0] actual, logic [44:0] wanted);
    int count;
    count = 0;
    for (int b = 0; b < 45; b++)
      if (actual[b] !== wanted[b])
        count++;
    return count;
  endfunction

  task automatic report(string what, logic [44:0] wanted);
    if (reported < REPORT_MAX)
      $display("MISMATCH %s at %0t: code=%0d seg=%b lsel=%b expected seg=%b lsel=%b",
               what, $time, code, seg, lsel, wanted[44:30], wanted[29:0]);
    reported++;
  endtask

  task automatic compare(string what, logic [44:0] wanted);
    if (observed() !== wanted) begin
      failures++;
      report(what, wanted);
    end
  endtask

  // One code per cycle: driven on the falling edge, checked before and after the rising edge.
  task automatic apply(int value);
    @(negedge clk);
    code = value[9:0];
    #(HALF_PERIOD - EARLY);
    compare("latency", held);
    @(posedge clk);
    #(SETTLE);
    held = expected(value, rst_n !== 1'b1);
    compare("decode", held);
    checked++;
  endtask

  // Release in the low phase with the first code already driven, so the next rising edge takes it.
  task automatic release_reset(int value);
    @(negedge clk);
    code = value[9:0];
    #(20);
    rst_n = 1'b1;
    #(5);
    compare("reset release", held);
    #(HALF_PERIOD - 25 - EARLY);
    compare("latency after release", held);
    @(posedge clk);
    #(SETTLE);
    held = expected(value, 1'b0);
    compare("first code after release", held);
    checked++;
  endtask

  // MODEL SELF-TEST
  // Anchor points of the handoff, written out by hand.
  task automatic model_anchor(int value, logic [15:1] seg_wanted, logic [4:0] lsel_wanted);
    if (expected_seg(value, 1'b0) !== seg_wanted || expected_lsel(value, 1'b0) !== {6{lsel_wanted}}) begin
      failures++;
      $display("MODEL anchor wrong at code %0d", value);
    end
  endtask

  task automatic model_self_test();
    int total;
    model_anchor(0,    15'h0000, 5'b10000);
    model_anchor(63,   15'h0000, 5'b00001);
    model_anchor(64,   15'h0001, 5'b10000);
    model_anchor(255,  15'h0007, 5'b00001);
    model_anchor(256,  15'h000f, 5'b10000);
    model_anchor(319,  15'h000f, 5'b00010);
    model_anchor(767,  15'h07ff, 5'b00100);
    model_anchor(831,  15'h0fff, 5'b01000);
    model_anchor(1023, 15'h7fff, 5'b01000);
    for (int value = 0; value < 1024; value++) begin
      total = 0;
      for (int mirror = 0; mirror < 4; mirror++) begin
        if (mirror_units(value, mirror) > 256) begin
          failures++;
          $display("MODEL mirror %0d over 256 units at code %0d", mirror, value);
        end
        total += mirror_units(value, mirror);
      end
      if (total != value) begin
        failures++;
        $display("MODEL mirrors carry %0d units at code %0d", total, value);
      end
    end
  endtask

  // RESET FROM POWER-UP
  // Every output bit that is unknown or away from its dump value counts.
  task automatic reset_check(string what);
    int count;
    count = bad_bits(observed(), expected(0, 1'b1));
    if (count > 0) begin
      reset_unknowns += count;
      report(what, expected(0, 1'b1));
    end
  endtask

  task automatic power_up_reset();
    #(5);
    reset_check("reset before first edge");
    repeat (3) begin
      @(posedge clk);
      #(SETTLE);
      reset_check("reset with code x");
    end
    repeat (5) begin
      @(negedge clk);
      code = $random(seed);
      #(HALF_PERIOD - EARLY);
      reset_check("reset before edge");
      @(posedge clk);
      #(SETTLE);
      reset_check("reset with random code");
    end
    held = expected(0, 1'b1);
  endtask

  // RESET IN MID-RUN
  // rst_n is asserted in the high phase, away from the rising edge.
  task automatic mid_run_reset(int running_code, int reset_code, int release_code);
    apply(running_code);
    #(20);
    rst_n = 1'b0;
    #(5);
    held = expected(0, 1'b1);
    compare("async reset", held);
    apply(reset_code);
    apply(reset_code ^ 10'h3ff);
    release_reset(release_code);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);
    failures       = 0;
    checked        = 0;
    reset_unknowns = 0;
    reported       = 0;
    seed           = 1;
    rst_n          = 1'b0;
    code           = 'x;

    model_self_test();
    power_up_reset();

    release_reset(0);

    // ASCENDING SWEEP
    for (int value = 1; value < 1024; value++)
      apply(value);

    // 64-CODE BOUNDARIES
    for (int boundary = 64; boundary < 1024; boundary += 64) begin
      apply(boundary - 1);
      apply(boundary);
      apply(boundary - 1);
      apply(boundary);
    end

    // MIRROR HANDOFFS
    for (int handoff = 256; handoff < 1024; handoff += 256) begin
      apply(handoff - 1);
      apply(handoff);
      apply(handoff - 1);
      apply(handoff + 63);
      apply(handoff - 1);
    end

    // LARGE STEPS
    apply(0);
    apply(255);
    apply(0);
    apply(1023);
    apply(0);
    apply(1023);
    apply(256);

    mid_run_reset(700, 1023, 511);
    mid_run_reset(255, 256, 768);

    // DESCENDING SWEEP
    for (int value = 1023; value >= 0; value--)
      apply(value);

    // RANDOM CODES
    repeat (RANDOM_CODES)
      apply($unsigned($random(seed)) % 1024);

    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
