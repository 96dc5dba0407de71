// MARTA model: search latency as the search bench measures it
`timescale 1ns/1ps

module marta_model_search_tb;

  localparam logic [127:0] WORD = "01X0110X100X1010";   // symbol 0 first
  localparam real T = 5.0;
  localparam real T_PRE = 1.2;
  localparam real T0 = 100.0;

  logic [15:0] wl_in = '0, d1 = '0, d2 = '0, sld = '0, slbd = '0;
  logic rd = 0, we0 = 0, we1 = 0, pre_n = 0, blpre_n = 1;
  wire [15:0] match, q1, q2;
  real vdd = 1.8, temp = 27.0;
  real idd;

  marta_model dut (.WL_IN(wl_in), .RD(rd), .WE0(we0), .WE1(we1), .D1(d1), .D2(d2),
                   .SLD(sld), .SLBD(slbd), .PRE_N(pre_n), .BLPRE_N(blpre_n),
                   .MATCH(match), .Q1(q1), .Q2(q2), .VDD(vdd), .TEMP(temp), .IDD_UA(idd));

  // keys: the hit key has a 1 where the word holds X
  function automatic logic [31:0] key(input integer flipped);
    logic [15:0] s, b;
    byte ch;
    for (int c = 0; c < 16; c++) begin
      ch = WORD[8 * (15 - c) +: 8];
      s[c] = (ch == 8'h30) ? 1'b0 : 1'b1;
      if (c == flipped) s[c] = ~s[c];
      b[c] = ~s[c];
    end
    key = {s, b};
  endfunction

  real t_fall [1:3];
  real t_up [1:3];
  real t_down [1:3];
  real t_lost_1 = -1.0;
  integer cycle = 0;

  // record MATCH of word 0 becoming valid
  always @(match[0]) begin
    if (cycle > 0) begin
      if (match[0] === 1'b1 && t_up[cycle] < 0.0) t_up[cycle] = $realtime;
      if (match[0] === 1'b0 && t_up[cycle] >= 0.0 && t_down[cycle] < 0.0) t_down[cycle] = $realtime;
      if (cycle == 3 && t_up[3] >= 0.0 && match[0] !== 1'b1 && t_lost_1 < 0.0) t_lost_1 = $realtime;
    end
  end

  initial begin
    logic [31:0] k;
    byte ch;
    real lat_a, lat_b, latency;
    if ($value$plusargs("vdd=%f", vdd)) ;
    if ($value$plusargs("temp=%f", temp)) ;
    for (int i = 1; i <= 3; i++) begin t_fall[i] = -1.0; t_up[i] = -1.0; t_down[i] = -1.0; end

    // write word 0: WRITE0, then WRITE1 with its codes
    #10 we0 = 1;
    #2 wl_in[0] = 1;
    #2 wl_in[0] = 0;
    #2 we0 = 0;
    for (int c = 0; c < 16; c++) begin
      ch = WORD[8 * (15 - c) +: 8];
      d1[c] = (ch == 8'h30);
      d2[c] = (ch == 8'h31);
    end
    #2 we1 = 1;
    #2 wl_in[0] = 1;
    #8 wl_in[0] = 0;
    #2 we1 = 0;
    #2 d1 = '0; d2 = '0;

    // three searches: miss on symbol 3, miss on symbol 15, hit
    #(T0 - $realtime);
    for (int i = 1; i <= 3; i++) begin
      k = key(i == 1 ? 3 : i == 2 ? 15 : -1);
      cycle = i;
      t_fall[i] = $realtime;
      pre_n = 0;
      sld = '0; slbd = '0;
      #(T_PRE) pre_n = 1;
      sld = k[31:16]; slbd = k[15:0];
      #(T - T_PRE);
    end
    pre_n = 0; sld = '0; slbd = '0;
    #1;

    // later of the miss after a miss and the hit after a miss
    lat_a = (t_up[2] >= 0.0 && t_down[2] >= 0.0 && t_down[2] < t_fall[3]) ? t_down[2] - t_fall[2] : 99.0;
    lat_b = (t_up[3] >= 0.0 && (t_lost_1 < 0.0 || t_lost_1 >= t_fall[3] + T)) ? t_up[3] - t_fall[3] : 99.0;
    latency = lat_a > lat_b ? lat_a : lat_b;
    $display("miss_ns = %0.4f", lat_a);
    $display("hit_ns = %0.4f", lat_b);
    $display("latency_ns = %0.4f", latency);
    $display("idle_ua = %0.5f", idd);
    $display("t_w0min_ns = %0.4f", dut.t_w0_min());
    $display("t_w1min_ns = %0.4f", dut.t_w1_min());
    $display("t_premin_ns = %0.4f", dut.t_pre_min());
    $display("t_access_ns = %0.4f", dut.t_access());
    $display("t_blpmin_ns = %0.4f", dut.t_blp_min());
    $display("rule_errors = %0d", dut.rule_errors);
    $finish;
  end

endmodule
