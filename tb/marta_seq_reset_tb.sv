// Sequencer reset test: no unknown output after reset
`timescale 1ns/1ps

module marta_seq_reset_tb;

  localparam real PERIOD = 2.5;
  localparam int RUN_CYCLES = 1000;

  logic CLK = 1'b0;
  always begin
    #(PERIOD / 2) CLK = 1'b0;
    #(PERIOD / 2) CLK = 1'b1;
  end

  logic RST_N, TEST;
  logic [15:0] F_WL_IN, F_D1, F_D2, F_SLD, F_SLBD;
  logic F_RD, F_WE0, F_WE1, F_PRE_N, F_BLPRE_N;
  logic [15:0] MATCH, Q1, Q2;
  wire [15:0] WL_IN, D1, D2, SLD, SLBD;
  wire RD, WE0, WE1, PRE_N, BLPRE_N;
  wire DONE, PASS;
  wire [3:0] FAIL_ADDR;

  marta_seq seq (
    .CLK, .RST_N, .TEST,
    .F_WL_IN, .F_RD, .F_WE0, .F_WE1, .F_D1, .F_D2, .F_SLD, .F_SLBD, .F_PRE_N, .F_BLPRE_N,
    .WL_IN, .RD, .WE0, .WE1, .D1, .D2, .SLD, .SLBD, .PRE_N, .BLPRE_N,
    .MATCH, .Q1, .Q2, .DONE, .PASS, .FAIL_ADDR);

  wire [90:0] outputs = {WL_IN, RD, WE0, WE1, D1, D2, SLD, SLBD, PRE_N, BLPRE_N, DONE, PASS, FAIL_ADDR};

  int reset_unknown = 0;
  int reset_failures = 0;
  int edges_checked = 0;
  bit checking = 1'b0;
  integer seed = 11;

  // Count unknown output bits at every edge once reset is released
  task automatic count_unknown(input string edge_name);
    int bad;
    bad = 0;
    for (int i = 0; i < 91; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
    if (bad > 0 && reset_unknown < 20)
      $display("unknown: %0d output bits at the %s edge of %0.3f ns (%b)", bad, edge_name, $realtime, outputs);
    reset_unknown += bad;
    edges_checked++;
  endtask

  always @(posedge CLK) if (checking) count_unknown("rising");
  always @(negedge CLK) if (checking) count_unknown("falling");

  // Move the lookup engine's controls and the macro's outputs, always to
  // known values
  task automatic drive_random;
    F_WL_IN = $random(seed); F_RD = $random(seed); F_WE0 = $random(seed); F_WE1 = $random(seed);
    F_D1 = $random(seed); F_D2 = $random(seed); F_SLD = $random(seed); F_SLBD = $random(seed);
    F_PRE_N = $random(seed); F_BLPRE_N = $random(seed);
    MATCH = $random(seed); Q1 = $random(seed); Q2 = $random(seed);
  endtask

  initial begin
    int n;

    // Power-up with RST_N low
    RST_N = 1'b0;
    TEST = 1'b0;
    drive_random;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    checking = 1'b1;
    $display("reset released at %0.3f ns", $realtime);

    // TEST low: pass-through
    for (int i = 0; i < 20; i++) begin
      @(negedge CLK);
      drive_random;
    end
    $display("pass-through: %0d edges checked", edges_checked);

    // TEST high: one run with arbitrary macro outputs
    TEST = 1'b1;
    n = 0;
    while (DONE !== 1'b1 && n < RUN_CYCLES) begin
      @(negedge CLK);
      MATCH = $random(seed);
      Q1 = $random(seed);
      Q2 = $random(seed);
      n++;
    end
    if (DONE !== 1'b1) begin
      reset_failures++;
      $display("FAIL: no DONE within %0d cycles", RUN_CYCLES);
    end
    $display("run: DONE after %0d cycles, PASS = %b, FAIL_ADDR = %0d", n, PASS, FAIL_ADDR);
    repeat (10) @(negedge CLK);

    // TEST low again
    TEST = 1'b0;
    for (int i = 0; i < 10; i++) begin
      @(negedge CLK);
      drive_random;
    end
    if (DONE !== 1'b0 || PASS !== 1'b0 || FAIL_ADDR !== 4'd0) begin
      reset_failures++;
      $display("FAIL: DONE, PASS, FAIL_ADDR not cleared with TEST low");
    end

    $display("edges checked = %0d", edges_checked);
    $display("reset_failures = %0d", reset_failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
