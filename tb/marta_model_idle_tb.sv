// MARTA model: idle current over supply and temperature
`timescale 1ns/1ps

module marta_model_idle_tb;

  logic [15:0] zero16 = '0;
  logic zero = 0, one = 1;
  wire [15:0] match, q1, q2;
  real vdd = 1.8, temp = 27.0;
  real idd;

  marta_model dut (.WL_IN(zero16), .RD(zero), .WE0(zero), .WE1(zero), .D1(zero16), .D2(zero16),
                   .SLD(zero16), .SLBD(zero16), .PRE_N(zero), .BLPRE_N(one),
                   .MATCH(match), .Q1(q1), .Q2(q2), .VDD(vdd), .TEMP(temp), .IDD_UA(idd));

  // sweep 1.6, 1.8 and 1.95 V over 0 to 85 C
  initial begin
    #1;
    for (int v = 0; v < 3; v++)
      for (int t = 0; t <= 85; t += 5) begin
        vdd = (v == 0) ? 1.6 : (v == 1) ? 1.8 : 1.95;
        temp = t;
        #1 $display("idle %0.2f %0.1f %0.6f", vdd, temp, idd);
      end
    $finish;
  end

endmodule
