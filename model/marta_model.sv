// MARTA timed real-number model
`timescale 1ns/1ps

module marta_model (
  input  logic [15:0] WL_IN,
  input  logic        RD,
  input  logic        WE0,
  input  logic        WE1,
  input  logic [15:0] D1,
  input  logic [15:0] D2,
  input  logic [15:0] SLD,
  input  logic [15:0] SLBD,
  input  logic        PRE_N,
  input  logic        BLPRE_N,
  output logic [15:0] MATCH,
  output logic [15:0] Q1,
  output logic [15:0] Q2,
  input  real         VDD,
  input  real         TEMP,
  output real         IDD_UA
);

  // pin rules (ns)
  localparam real T_MODE  = 0.1;
  localparam real T_WLO   = 0.3;
  localparam real T_DSET  = 0.5;
  localparam real T_DHOLD = 0.3;
  localparam real T_SETTLE = 0.001;

  // pulse widths verified on transistors at every corner: a pulse must meet
  // both these and the block equations below
  localparam real T_W0_PIN = 1.0;    // WL_IN high in WRITE0
  localparam real T_W1_PIN = 7.1;    // WL_IN high in WRITE1
  localparam real T_PRE_PIN = 1.0;   // PRE_N low before the key edge
  localparam real T_BLP_PIN = 2.0;   // BLPRE_N low

  // block figures at vdd_ref and temp_ref: ns, fF, uA, V. The built-in values
  // are a copy of the model bench's parameter file at tt, 1.8 V, 27 C (tree
  // of commit f0c86b4); a parameter file replaces them
  real vdd_ref = 1.8, temp_ref = 27.0;
  real t_pbf = 0.1669, t_pbr = 0.172, t_sl = 0.1268;
  real c_ml = 47.38, i_pre = 330, i_pre90 = 255.7, i_stack = 167.9, v_sa = 0.9245;
  real t_sar = 0.2754, t_saf = 0.2202;
  real t_wl0 = 0.2358, t_wl1 = 0.2262, c_s = 13.27, c_src = 182.1;
  real i_w0 = 366.5, i_w1 = 178.6, v_sw = 0.6817;
  real t_wlr = 0.2406, c_bl = 45.15, i_rd = 23.45, v_rd = 0.9442, t_rdo = 0.4741, i_blp = 93.23;

  // idle current of one block:
  // ln(I / nA) = a + b dV + c dT + d dV dT + e dT^2 + f dV dT^2,
  // dV = VDD - 1.8 V, dT = TEMP - 27 C
  localparam int NBLK = 8;
  // blocks: cell, sl_driver, pre_buffer, ml_sense_on, ml_sense_off,
  // write_driver, wl_driver, bl_read
  integer BLOCK_COUNT [NBLK] = '{256, 16, 1, 16, 16, 16, 16, 32};
  real idle_a [NBLK] = '{-4.21989, -4.5368, -4.5368, -4.76218, -4.5193, -2.48345, -2.20483, -4.54376};
  real idle_b [NBLK] = '{0.999659, 1.41437, 1.41437, 1.76819, 1.07111, 1.17984, 1.26982, 2.19089};
  real idle_c [NBLK] = '{0.00405006, 0.0201034, 0.0201034, 0.0180748, 0.0175862, 0.0303322, 0.0170742, 0.00733558};
  real idle_d [NBLK] = '{-0.00186954, -0.00399718, -0.00399709, -0.00584164, 0.00198755, -0.00597988, -0.00572216, -0.00785574};
  real idle_e [NBLK] = '{0.000153021, 0.000527406, 0.000527406, 0.000508651, 0.000479348, 0.000338435, 0.000370001, 0.00033002};
  real idle_f [NBLK] = '{-6.35816e-05, -4.67556e-05, -4.67569e-05, -7.91553e-05, -2.34657e-05, 1.18841e-05, -3.91611e-05, -0.000250323};

  // stored state: {S1, S2} of word w, column c at mem[16*w + c]
  logic [1:0] mem [0:255];
  integer rule_errors = 0;
  integer rule_printed = 0;

  logic [15:0] match_q = 16'hxxxx;
  logic [15:0] q1_q = 16'h0000;
  logic [15:0] q2_q = 16'h0000;
  assign MATCH = match_q;
  assign Q1 = q1_q;
  assign Q2 = q2_q;

  // event generations: a later edge cancels what an earlier one scheduled
  integer match_gen [0:15];
  integer q_gen [0:15];

  real t_we0_rise = -1.0e9, t_we1_rise = -1.0e9, t_rd_rise = -1.0e9;
  real t_we1_fall = -1.0e9;
  real t_pre_fall = 0.0, t_blp_fall = -1.0e9;
  real t_wl_rise [0:15];
  real t_wl_fall [0:15];
  integer wl_op [0:15];        // 0 none, 1 WRITE0, 2 WRITE1, 3 read
  logic wl_bad [0:15];
  real t_d_change [0:15];
  logic [15:0] bl1_high = 16'h0000, bl2_high = 16'h0000;
  integer last_word1 = -1;
  logic evaluating = 1'b0;

  // equations of the circuit
  function real t_discharge(input integer stacks);
    t_discharge = c_ml * (VDD - v_sa) / (stacks * i_stack);
  endfunction

  function real t_eval(input integer stacks);
    t_eval = (t_sl > t_pbr ? t_sl : t_pbr) + t_discharge(stacks) + t_saf;
  endfunction

  function real t_hit();
    t_hit = t_pbf + c_ml * v_sa / i_pre + t_sar;
  endfunction

  function real at_least(input real a, input real b);
    at_least = a > b ? a : b;
  endfunction

  function real t_pre_min();
    t_pre_min = at_least(T_PRE_PIN, t_pbf + c_ml * 0.9 * VDD / i_pre90);
  endfunction

  function real t_w0_min();
    t_w0_min = at_least(T_W0_PIN, t_wl0 + c_s * 0.5 * VDD / i_w0);
  endfunction

  // the selected node climbs with the riders on its SRC until SkB trips
  function real t_w1_min();
    t_w1_min = at_least(T_W1_PIN, t_wl1 + (c_s + c_src) * v_sw / i_w1);
  endfunction

  function real t_access();
    t_access = t_wlr + c_bl * (VDD - v_rd) / i_rd + t_rdo;
  endfunction

  function real t_blp_min();
    t_blp_min = at_least(T_BLP_PIN, c_bl * 0.9 * VDD / i_blp);
  endfunction

  function real idle_ua(input real v, input real t);
    real sum, dv, dt;
    sum = 0.0;
    dv = v - 1.8;
    dt = t - 27.0;
    for (int b = 0; b < NBLK; b++)
      sum += BLOCK_COUNT[b] * $exp(idle_a[b] + idle_b[b] * dv + idle_c[b] * dt + idle_d[b] * dv * dt
                                   + idle_e[b] * dt * dt + idle_f[b] * dv * dt * dt);
    idle_ua = sum / 1000.0;
  endfunction

  task rule(input string what);
    rule_errors++;
    if (rule_printed < 20) begin
      $display("marta_model: %0.3f ns: pin rule broken: %s", $realtime, what);
      rule_printed++;
    end
  endtask

  task word_unknown(input integer w);
    for (int c = 0; c < 16; c++) mem[16 * w + c] = 2'bxx;
  endtask

  // parameter file: "name value" lines. Names are read into a vector, not a
  // string, because Icarus compares string variables wrongly
  task load_params();
    reg [8*512-1:0] path;
    reg [8*32-1:0] name;
    integer fd, n;
    real value;
    if (!$value$plusargs("marta_params=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "marta_model: cannot open the parameter file");
    while (!$feof(fd)) begin
      name = 0;
      n = $fscanf(fd, "%s %f\n", name, value);
      if (n == 2) set_param(name, value);
      else if (n > 0) $fatal(1, "marta_model: unreadable line in the parameter file");
    end
    $fclose(fd);
  endtask

  task set_param(input reg [8*32-1:0] name, input real value);
    case (name)
      "vdd_ref": vdd_ref = value;   "temp_ref": temp_ref = value;
      "t_pbf": t_pbf = value;       "t_pbr": t_pbr = value;       "t_sl": t_sl = value;
      "c_ml": c_ml = value;         "i_pre": i_pre = value;       "i_stack": i_stack = value;
      "i_pre90": i_pre90 = value;
      "v_sa": v_sa = value;         "t_sar": t_sar = value;       "t_saf": t_saf = value;
      "t_wl0": t_wl0 = value;       "t_wl1": t_wl1 = value;       "c_s": c_s = value;
      "c_src": c_src = value;
      "i_w0": i_w0 = value;         "i_w1": i_w1 = value;         "v_sw": v_sw = value;
      "t_wlr": t_wlr = value;       "c_bl": c_bl = value;         "i_rd": i_rd = value;
      "v_rd": v_rd = value;         "t_rdo": t_rdo = value;       "i_blp": i_blp = value;
      "idle_a_cell": idle_a[0] = value;   "idle_b_cell": idle_b[0] = value;
      "idle_c_cell": idle_c[0] = value;   "idle_d_cell": idle_d[0] = value;
      "idle_e_cell": idle_e[0] = value;   "idle_f_cell": idle_f[0] = value;
      "idle_a_sl_driver": idle_a[1] = value;   "idle_b_sl_driver": idle_b[1] = value;
      "idle_c_sl_driver": idle_c[1] = value;   "idle_d_sl_driver": idle_d[1] = value;
      "idle_e_sl_driver": idle_e[1] = value;   "idle_f_sl_driver": idle_f[1] = value;
      "idle_a_pre_buffer": idle_a[2] = value;   "idle_b_pre_buffer": idle_b[2] = value;
      "idle_c_pre_buffer": idle_c[2] = value;   "idle_d_pre_buffer": idle_d[2] = value;
      "idle_e_pre_buffer": idle_e[2] = value;   "idle_f_pre_buffer": idle_f[2] = value;
      "idle_a_ml_sense_on": idle_a[3] = value;   "idle_b_ml_sense_on": idle_b[3] = value;
      "idle_c_ml_sense_on": idle_c[3] = value;   "idle_d_ml_sense_on": idle_d[3] = value;
      "idle_e_ml_sense_on": idle_e[3] = value;   "idle_f_ml_sense_on": idle_f[3] = value;
      "idle_a_ml_sense_off": idle_a[4] = value;   "idle_b_ml_sense_off": idle_b[4] = value;
      "idle_c_ml_sense_off": idle_c[4] = value;   "idle_d_ml_sense_off": idle_d[4] = value;
      "idle_e_ml_sense_off": idle_e[4] = value;   "idle_f_ml_sense_off": idle_f[4] = value;
      "idle_a_write_driver": idle_a[5] = value;   "idle_b_write_driver": idle_b[5] = value;
      "idle_c_write_driver": idle_c[5] = value;   "idle_d_write_driver": idle_d[5] = value;
      "idle_e_write_driver": idle_e[5] = value;   "idle_f_write_driver": idle_f[5] = value;
      "idle_a_wl_driver": idle_a[6] = value;   "idle_b_wl_driver": idle_b[6] = value;
      "idle_c_wl_driver": idle_c[6] = value;   "idle_d_wl_driver": idle_d[6] = value;
      "idle_e_wl_driver": idle_e[6] = value;   "idle_f_wl_driver": idle_f[6] = value;
      "idle_a_bl_read": idle_a[7] = value;   "idle_b_bl_read": idle_b[7] = value;
      "idle_c_bl_read": idle_c[7] = value;   "idle_d_bl_read": idle_d[7] = value;
      "idle_e_bl_read": idle_e[7] = value;   "idle_f_bl_read": idle_f[7] = value;
      default: $fatal(1, "marta_model: unknown parameter %0s", name);
    endcase
  endtask

  // scheduling: each event carries its generation, and only events of the
  // latest generation reach the pin (Icarus drops automatic variables of a
  // returned task under fork/join_none, so delayed nonblocking writes are used)
  logic [33:0] match_event [0:15];
  logic [33:0] q1_event [0:15];
  logic [33:0] q2_event [0:15];
  logic [15:0] event_count = 16'd0;

  function logic [1:0] encode(input logic v);
    encode = (v === 1'b1) ? 2'b01 : (v === 1'b0) ? 2'b00 : 2'b10;
  endfunction

  function logic decode(input logic [1:0] code);
    decode = (code == 2'b01) ? 1'b1 : (code == 2'b00) ? 1'b0 : 1'bx;
  endfunction

  task set_match(input integer w, input logic v, input real delay);
    event_count = event_count + 16'd1;
    match_event[w] <= #(delay > 0.0 ? delay : 0.0) {event_count, match_gen[w][15:0], encode(v)};
  endtask

  task set_q(input integer c, input integer half, input logic v, input real delay);
    event_count = event_count + 16'd1;
    if (half == 1) q1_event[c] <= #(delay > 0.0 ? delay : 0.0) {event_count, q_gen[c][15:0], encode(v)};
    else q2_event[c] <= #(delay > 0.0 ? delay : 0.0) {event_count, q_gen[c][15:0], encode(v)};
  endtask

  genvar ge;
  generate
    for (ge = 0; ge < 16; ge++) begin : deliver
      always @(match_event[ge])
        if (match_event[ge][17:2] == match_gen[ge][15:0]) match_q[ge] = decode(match_event[ge][1:0]);
      always @(q1_event[ge])
        if (q1_event[ge][17:2] == q_gen[ge][15:0]) q1_q[ge] = decode(q1_event[ge][1:0]);
      always @(q2_event[ge])
        if (q2_event[ge][17:2] == q_gen[ge][15:0]) q2_q[ge] = decode(q2_event[ge][1:0]);
    end
  endgenerate

  initial begin
    for (int i = 0; i < 256; i++) mem[i] = 2'bxx;
    for (int i = 0; i < 16; i++) begin
      match_gen[i] = 0; q_gen[i] = 0; wl_op[i] = 0; wl_bad[i] = 1'b0;
      t_wl_rise[i] = -1.0e9; t_wl_fall[i] = -1.0e9; t_d_change[i] = -1.0e9;
    end
    load_params();
    IDD_UA = idle_ua(VDD, TEMP);
    #(T_SETTLE);
    if (VDD - vdd_ref > 0.01 || vdd_ref - VDD > 0.01 || TEMP - temp_ref > 1.0 || temp_ref - TEMP > 1.0)
      $display("marta_model: timing figures were measured at %0.2f V, %0.0f C; VDD = %0.2f V, TEMP = %0.0f C",
               vdd_ref, temp_ref, VDD, TEMP);
    if (PRE_N === 1'b0)
      for (int w = 0; w < 16; w++) set_match(w, 1'b1, t_hit());
  end

  // idle current
  always @(VDD or TEMP) IDD_UA = idle_ua(VDD, TEMP);

  // mode pins
  always @(posedge WE0) t_we0_rise = $realtime;
  always @(posedge WE1) t_we1_rise = $realtime;
  always @(posedge RD) t_rd_rise = $realtime;

  always @(WE0 or WE1 or RD) begin
    #(T_SETTLE);
    if ((WE0 === 1'b1) + (WE1 === 1'b1) + (RD === 1'b1) > 1) begin
      rule("more than one of WE0, WE1 and RD high");
      for (int w = 0; w < 16; w++) if (WL_IN[w] !== 1'b0) word_unknown(w);
    end
  end

  // a mode pin falls: its wordline must have fallen t_wlo earlier
  task mode_fall(input integer op, input string pin);
    for (int w = 0; w < 16; w++)
      if (wl_op[w] == op && (WL_IN[w] !== 1'b0 || $realtime - t_wl_fall[w] < T_WLO - T_SETTLE)) begin
        rule({pin, " fell less than t_wlo after WL_IN"});
        word_unknown(w);
      end
  endtask

  always @(negedge WE0) mode_fall(1, "WE0");
  always @(negedge WE1) begin
    t_we1_fall = $realtime;
    mode_fall(2, "WE1");
  end
  always @(negedge RD) begin
    mode_fall(3, "RD");
    for (int c = 0; c < 16; c++) begin
      q_gen[c]++;
      bl1_high[c] = 1'b0;
      bl2_high[c] = 1'b0;
      set_q(c, 1, 1'bx, 0.0); set_q(c, 2, 1'bx, 0.0);
      set_q(c, 1, 1'b0, t_rdo); set_q(c, 2, 1'b0, t_rdo);
    end
  end

  // data pins
  genvar gc;
  generate
    for (gc = 0; gc < 16; gc++) begin : column
      always @(D1[gc] or D2[gc]) begin
        t_d_change[gc] = $realtime;
        if (WE1 === 1'b1) begin
          rule("D1 or D2 changed while WE1 is high");
          for (int w = 0; w < 16; w++) if (wl_op[w] == 2) mem[16 * w + gc] = 2'bxx;
        end else if ($realtime - t_we1_fall < T_DHOLD - T_SETTLE && last_word1 >= 0) begin
          rule("D1 or D2 changed within t_dhold after WE1 fell");
          mem[16 * last_word1 + gc] = 2'bxx;
        end
      end
    end
  endgenerate

  // wordlines
  genvar gw;
  generate
    for (gw = 0; gw < 16; gw++) begin : word
      always @(posedge WL_IN[gw]) begin
        integer op;
        real since;
        t_wl_rise[gw] = $realtime;
        #(T_SETTLE);
        op = (WE0 === 1'b1) ? 1 : (WE1 === 1'b1) ? 2 : (RD === 1'b1) ? 3 : 0;
        since = (op == 1) ? t_we0_rise : (op == 2) ? t_we1_rise : t_rd_rise;
        wl_op[gw] = op;
        wl_bad[gw] = 1'b0;
        if (op != 0) begin
          if (t_wl_rise[gw] - since < T_MODE - T_SETTLE) begin
            rule("WL_IN rose less than t_mode after its mode pin");
            wl_bad[gw] = 1'b1;
          end
          for (int v = 0; v < 16; v++)
            if (v != gw && WL_IN[v] === 1'b1 && wl_op[v] != 0) begin
              rule("two wordlines high");
              wl_bad[gw] = 1'b1;
              word_unknown(v);
            end
        end
        if (op == 3) begin
          if (BLPRE_N !== 1'b1) begin
            rule("WL_IN rose in a read with BLPRE_N low");
            wl_bad[gw] = 1'b1;
          end
          read_word(gw);
        end
      end

      always @(negedge WL_IN[gw]) begin
        real width;
        t_wl_fall[gw] = $realtime;
        width = t_wl_fall[gw] - t_wl_rise[gw];
        case (wl_op[gw])
          1: if (wl_bad[gw] || width < t_w0_min()) begin
               if (!wl_bad[gw]) rule("WL_IN pulse in WRITE0 shorter than t_w0min");
               word_unknown(gw);
             end else
               for (int c = 0; c < 16; c++) mem[16 * gw + c] = 2'b00;
          2: begin
               if (!wl_bad[gw] && width < t_w1_min()) rule("WL_IN pulse in WRITE1 shorter than t_w1min");
               for (int c = 0; c < 16; c++) write1_cell(gw, c, wl_bad[gw] || width < t_w1_min());
               last_word1 = gw;
             end
          3: if (wl_bad[gw]) word_unknown(gw);
          default: ;
        endcase
      end
    end
  endgenerate

  // WRITE1 of one cell: a half with Dk = 1 climbs to 1; the other half must hold 0
  task write1_cell(input integer w, input integer c, input logic short_pulse);
    logic d1, d2;
    logic [1:0] s;
    d1 = D1[c];
    d2 = D2[c];
    s = mem[16 * w + c];
    if ((^{d1, d2} === 1'bx) || (d1 && d2)) begin
      if (d1 && d2) rule("D1 = D2 = 1 in WRITE1");
      mem[16 * w + c] = 2'bxx;
    end else if (t_d_change[c] > t_we1_rise - T_DSET + T_SETTLE) begin
      rule("D1 or D2 set less than t_dset before WE1");
      mem[16 * w + c] = 2'bxx;
    end else if (d1 || d2) begin
      if (short_pulse || (^s === 1'bx) || (d1 && s[0]) || (d2 && s[1]))
        mem[16 * w + c] = 2'bxx;
      else
        mem[16 * w + c] = {s[1] | d1, s[0] | d2};
    end
  endtask

  // read of word w: a '0' discharges its bitline, a '1' keeps it high
  task read_word(input integer w);
    logic [1:0] s;
    for (int c = 0; c < 16; c++) begin
      s = mem[16 * w + c];
      q_gen[c]++;
      read_half(c, 1, s[1], bl1_high[c]);
      read_half(c, 2, s[0], bl2_high[c]);
      if (s[1] !== 1'b1) bl1_high[c] = 1'b0;
      if (s[0] !== 1'b1) bl2_high[c] = 1'b0;
    end
  endtask

  task read_half(input integer c, input integer half, input logic bit_value, input logic charged);
    if (bit_value === 1'b1 && charged) begin
      set_q(c, half, 1'b1, 0.0);
    end else if (bit_value === 1'b0 && charged) begin
      set_q(c, half, 1'bx, t_wlr);
      set_q(c, half, 1'b0, t_access());
    end else begin
      set_q(c, half, 1'bx, t_wlr);
    end
  endtask

  // bitline precharge
  always @(negedge BLPRE_N) begin
    t_blp_fall = $realtime;
    #(T_SETTLE);
    if (RD !== 1'b1) rule("BLPRE_N low outside a read");
    for (int w = 0; w < 16; w++)
      if (WL_IN[w] === 1'b1 && wl_op[w] == 3) begin
        rule("BLPRE_N fell with a read wordline high");
        word_unknown(w);
      end
    for (int c = 0; c < 16; c++) begin
      q_gen[c]++;
      set_q(c, 1, 1'bx, 0.0); set_q(c, 2, 1'bx, 0.0);
      set_q(c, 1, 1'b1, t_blp_min()); set_q(c, 2, 1'b1, t_blp_min());
    end
  end

  always @(posedge BLPRE_N) begin
    if ($realtime - t_blp_fall < t_blp_min()) begin
      rule("BLPRE_N low shorter than t_blpmin");
      bl1_high = 16'h0000;
      bl2_high = 16'h0000;
      for (int c = 0; c < 16; c++) begin
        q_gen[c]++;
        set_q(c, 1, 1'bx, 0.0); set_q(c, 2, 1'bx, 0.0);
      end
    end else if (RD === 1'b1) begin
      bl1_high = 16'hffff;
      bl2_high = 16'hffff;
    end
  end

  // search: precharge while PRE_N is low
  always @(negedge PRE_N) begin
    t_pre_fall = $realtime;
    evaluating = 1'b0;
    for (int w = 0; w < 16; w++) begin
      match_gen[w]++;
      if (match_q[w] !== 1'b1) begin
        set_match(w, 1'bx, t_pbf);
        set_match(w, 1'b1, t_hit());
      end
    end
  end

  // search: evaluate from the key edge
  always @(posedge PRE_N) begin
    real width;
    width = $realtime - t_pre_fall;
    #(T_SETTLE);
    if (width < t_pre_min()) begin
      rule("PRE_N low shorter than t_premin");
      for (int w = 0; w < 16; w++) begin
        match_gen[w]++;
        set_match(w, 1'bx, t_pbr);
      end
    end else begin
      evaluating = 1'b1;
      evaluate(T_SETTLE);
    end
  end

  always @(SLD or SLBD) begin
    #(T_SETTLE);
    if (PRE_N === 1'b0 && (SLD | SLBD) !== 16'h0000) begin
      rule("SLD or SLBD high while PRE_N is low");
      for (int w = 0; w < 16; w++) begin
        match_gen[w]++;
        set_match(w, 1'bx, 0.0);
      end
    end else if (PRE_N === 1'b1 && evaluating) begin
      evaluate(T_SETTLE);
    end
  end

  // count the conducting compare stacks of every word under the present key
  task evaluate(input real already);
    integer sure, maybe;
    logic [1:0] s;
    logic st1, st2;
    for (int w = 0; w < 16; w++) begin
      sure = 0;
      maybe = 0;
      for (int c = 0; c < 16; c++) begin
        s = mem[16 * w + c];
        st1 = s[1] & SLD[c];
        st2 = s[0] & SLBD[c];
        sure += (st1 === 1'b1) + (st2 === 1'b1);
        maybe += (st1 === 1'bx) + (st2 === 1'bx);
      end
      if (sure > 0 && match_q[w] !== 1'b0) begin
        match_gen[w]++;
        set_match(w, 1'bx, t_sl - already);
        set_match(w, 1'b0, t_eval(sure) - already);
      end else if (sure == 0 && maybe > 0) begin
        match_gen[w]++;
        set_match(w, 1'bx, t_sl - already);
      end
    end
  endtask

endmodule
