// MARTA model: pin rules and unknowns
`timescale 1ns/1ps

module marta_model_rules_tb;

  logic [15:0] wl_in = '0, d1 = '0, d2 = '0, sld = '0, slbd = '0;
  logic rd = 0, we0 = 0, we1 = 0, pre_n = 0, blpre_n = 1;
  wire [15:0] match, q1, q2;
  real vdd = 1.8, temp = 27.0;
  real idd;
  integer failures = 0;
  integer checks = 0;

  marta_model dut (.WL_IN(wl_in), .RD(rd), .WE0(we0), .WE1(we1), .D1(d1), .D2(d2),
                   .SLD(sld), .SLBD(slbd), .PRE_N(pre_n), .BLPRE_N(blpre_n),
                   .MATCH(match), .Q1(q1), .Q2(q2), .VDD(vdd), .TEMP(temp), .IDD_UA(idd));

  task check(input string what, input logic ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %0s", what);
    end else
      $display("ok: %0s", what);
  endtask

  // write a word at the datasheet's widths; symbols as (S1, S2) bit pairs
  task write_word(input integer w, input logic [15:0] s1, input logic [15:0] s2,
                  input real w1_high, input real w0_high);
    we0 = 1;
    #1 wl_in[w] = 1;
    #(w0_high) wl_in[w] = 0;
    #1 we0 = 0;
    d1 = s1; d2 = s2;
    #1 we1 = 1;
    #1 wl_in[w] = 1;
    #(w1_high) wl_in[w] = 0;
    #1 we1 = 0;
    #1 d1 = '0; d2 = '0;
    #1;
  endtask

  task read_word(input integer w, input real hold);
    rd = 1;
    #1 blpre_n = 0;
    #2 blpre_n = 1;
    #1 wl_in[w] = 1;
    #(hold);
  endtask

  task end_read(input integer w);
    wl_in[w] = 0;
    #1 rd = 0;
    #5;
  endtask

  function automatic logic known(input logic [1:0] s);
    known = (^s !== 1'bx);
  endfunction

  initial begin
    integer rules_seen;
    #5;

    // a good write and read back
    write_word(0, 16'h00ff, 16'hff00, 7.5, 2.0);
    check("word 0 written", dut.mem[0] === 2'b10 && dut.mem[8] === 2'b01);
    read_word(0, 12.0);
    check("read of word 0", q1 === 16'h00ff && q2 === 16'hff00);

    // a long read holds (no maximum read time)
    #1000;
    check("read held for 1 us", q1 === 16'h00ff && q2 === 16'hff00);
    end_read(0);
    check("Q back to 0 after the read", q1 === 16'h0000 && q2 === 16'h0000);

    // WRITE1 pulse shorter than its minimum
    write_word(1, 16'h0001, 16'h0000, 3.0, 2.0);
    check("short WRITE1 pulse leaves the cell unknown", !known(dut.mem[16]));

    // WRITE0 pulse shorter than its minimum
    write_word(2, 16'h0001, 16'h0000, 7.5, 0.3);
    check("short WRITE0 pulse leaves the word unknown", !known(dut.mem[32 + 5]));

    // WRITE0 with WL_IN high 0.9 ns, under the 1.0 ns that the transistors need
    write_word(7, 16'h0001, 16'h0000, 7.5, 0.9);
    check("0.9 ns WRITE0 leaves the word unknown", !known(dut.mem[112 + 5]));

    // D1 = D2 = 1
    write_word(3, 16'h0001, 16'h0001, 7.5, 2.0);
    check("D1 = D2 = 1 leaves the cell unknown", !known(dut.mem[48]) && dut.mem[49] === 2'b00);

    // WL_IN rising with its mode pin (t_mode broken)
    write_word(4, 16'h0000, 16'h0000, 7.5, 2.0);
    rules_seen = dut.rule_errors;
    we0 = 1; wl_in[4] = 1;
    #2 wl_in[4] = 0;
    #1 we0 = 0;
    #1;
    check("WL_IN with its mode pin: rule broken, word unknown",
          dut.rule_errors > rules_seen && !known(dut.mem[64]));

    // mode pin falling rules_seen WL_IN (t_wlo broken): a read turned WRITE0
    write_word(5, 16'h0002, 16'h0000, 7.5, 2.0);
    rules_seen = dut.rule_errors;
    read_word(5, 12.0);
    rd = 0;
    #1 wl_in[5] = 0;
    #1;
    check("RD falling before WL_IN: rule broken, word unknown",
          dut.rule_errors > rules_seen && !known(dut.mem[81]));

    // a WL_IN with no mode pin leaves the word alone
    write_word(6, 16'h0004, 16'h0000, 7.5, 2.0);
    rules_seen = dut.rule_errors;
    wl_in[6] = 1;
    #3 wl_in[6] = 0;
    #1;
    check("stray WL_IN: word 6 untouched, no rule", dut.mem[98] === 2'b10 && dut.rule_errors == rules_seen);

    // search: a hit holds with PRE_N high for 10 us
    sld = 16'hff00; slbd = 16'h00ff;
    pre_n = 1;
    #5;
    check("word 0 hits its own key", match[0] === 1'b1);
    #10000;
    check("hit held for 10 us", match[0] === 1'b1);
    pre_n = 0; sld = '0; slbd = '0;
    #3;

    // a one-symbol miss
    sld = 16'hff01; slbd = 16'h00fe;
    pre_n = 1;
    #5;
    check("word 0 misses a key with one symbol flipped", match[0] === 1'b0);
    pre_n = 0; sld = '0; slbd = '0;
    #3;

    // PRE_N low too short
    rules_seen = dut.rule_errors;
    pre_n = 1; sld = 16'hff00; slbd = 16'h00ff;
    #5 pre_n = 0; sld = '0; slbd = '0;
    #0.5 pre_n = 1; sld = 16'hff00; slbd = 16'h00ff;
    #5;
    check("short precharge: rule broken, MATCH unknown", dut.rule_errors > rules_seen && match[0] === 1'bx);
    pre_n = 0; sld = '0; slbd = '0;
    #3;

    // key on while PRE_N is low
    rules_seen = dut.rule_errors;
    sld = 16'h0001;
    #1;
    check("key while PRE_N is low: rule broken", dut.rule_errors > rules_seen);
    sld = '0;
    #3;

    $display("checks = %0d", checks);
    $display("rule_test_failures = %0d", failures);
    $finish;
  end

endmodule
