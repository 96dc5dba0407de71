// Sequencer testbench on the MARTA model
`timescale 1ns/1ps

module marta_seq_tb;

  localparam real PERIOD = 2.5;
  localparam int MAX_CYCLES = 20000;
  localparam int RUN_CYCLES = 1000;
  localparam int MAX_EVENTS = 16384;
  localparam int MAX_KEYS = 64;

  // Pin numbers of the macro's inputs
  localparam int P_WL = 0, P_RD = 16, P_WE0 = 17, P_WE1 = 18, P_D1 = 19, P_D2 = 35,
                 P_SLD = 51, P_SLBD = 67, P_PRE_N = 83, P_BLPRE_N = 84, PINS = 85;

  // Clock with rising edges at even nanoseconds
  logic CLK = 1'b0;
  always begin
    #(PERIOD / 2) CLK = 1'b0;
    #(PERIOD / 2) CLK = 1'b1;
  end

  // Sequencer and model
  logic RST_N, TEST;
  logic [15:0] F_WL_IN, F_D1, F_D2, F_SLD, F_SLBD;
  logic F_RD, F_WE0, F_WE1, F_PRE_N, F_BLPRE_N;
  wire [15:0] WL_IN, D1, D2, SLD, SLBD;
  wire RD, WE0, WE1, PRE_N, BLPRE_N;
  wire [15:0] MATCH, Q1, Q2;
  wire [15:0] model_match, model_q1, model_q2;
  wire DONE, PASS;
  wire [3:0] FAIL_ADDR;
  real vdd, temp, idd_ua;

  marta_seq seq (
    .CLK, .RST_N, .TEST,
    .F_WL_IN, .F_RD, .F_WE0, .F_WE1, .F_D1, .F_D2, .F_SLD, .F_SLBD, .F_PRE_N, .F_BLPRE_N,
    .WL_IN, .RD, .WE0, .WE1, .D1, .D2, .SLD, .SLBD, .PRE_N, .BLPRE_N,
    .MATCH, .Q1, .Q2, .DONE, .PASS, .FAIL_ADDR);

  // While the pass-through check drives arbitrary controls, the model is
  // held at its idle inputs so that its rule count stays that of the runs.
  logic isolate = 1'b0;

  marta_model macro (
    .WL_IN(isolate ? 16'h0 : WL_IN), .RD(isolate ? 1'b0 : RD),
    .WE0(isolate ? 1'b0 : WE0), .WE1(isolate ? 1'b0 : WE1),
    .D1(isolate ? 16'h0 : D1), .D2(isolate ? 16'h0 : D2),
    .SLD(isolate ? 16'h0 : SLD), .SLBD(isolate ? 16'h0 : SLBD),
    .PRE_N(isolate ? 1'b0 : PRE_N), .BLPRE_N(isolate ? 1'b1 : BLPRE_N),
    .MATCH(model_match), .Q1(model_q1), .Q2(model_q2),
    .VDD(vdd), .TEMP(temp), .IDD_UA(idd_ua));

  // Faults at the macro's outputs
  int fault_q_word = -1;
  int fault_q_bit = 0;
  logic fault_q_unknown = 1'b0;
  int fault_match_word = -1;
  logic fault_match_value = 1'b0;
  logic [31:0] q_fault_mask;
  logic [15:0] match_forced;

  always_comb begin
    q_fault_mask = '0;
    if (fault_q_word >= 0 && RD && WL_IN[fault_q_word]) q_fault_mask[fault_q_bit] = 1'b1;
    match_forced = '0;
    if (fault_match_word >= 0) match_forced[fault_match_word] = 1'b1;
  end

  genvar gi;
  generate
    for (gi = 0; gi < 16; gi++) begin : pin_faults
      assign MATCH[gi] = match_forced[gi] ? fault_match_value : model_match[gi];
      assign Q1[gi] = !q_fault_mask[gi] ? model_q1[gi] : (fault_q_unknown ? 1'bx : ~model_q1[gi]);
      assign Q2[gi] = !q_fault_mask[16 + gi] ? model_q2[gi] : (fault_q_unknown ? 1'bx : ~model_q2[gi]);
    end
  endgenerate

  // Checks and counts
  int failures = 0;
  int readback_errors = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  int cycle = 0;
  always @(posedge CLK) begin
    cycle++;
    if (cycle >= MAX_CYCLES) begin
      failures++;
      $display("FAIL: no end after %0d cycles", MAX_CYCLES);
      report();
      $finish;
    end
  end

  // Pin names as in the transistor netlist
  function automatic string pin_name(input int p);
    if (p < P_RD) return $sformatf("WL_IN_%0d", p - P_WL);
    if (p == P_RD) return "RD";
    if (p == P_WE0) return "WE0";
    if (p == P_WE1) return "WE1";
    if (p < P_D2) return $sformatf("D1_%0d", p - P_D1);
    if (p < P_SLD) return $sformatf("D2_%0d", p - P_D2);
    if (p < P_SLBD) return $sformatf("SLD_%0d", p - P_SLD);
    if (p < P_PRE_N) return $sformatf("SLBD_%0d", p - P_SLBD);
    if (p == P_PRE_N) return "PRE_N";
    return "BLPRE_N";
  endfunction

  logic [PINS-1:0] pins, idle_pins;
  assign pins = {BLPRE_N, PRE_N, SLBD, SLD, D2, D1, WE1, WE0, RD, WL_IN};
  assign idle_pins = {1'b1, 1'b0, {(PINS - 2){1'b0}}};

  // Vector file
  int vectors = 0;
  bit recording = 1'b0;

  // Event log of the current run
  real event_time [MAX_EVENTS];
  int event_pin [MAX_EVENTS];
  bit event_value [MAX_EVENTS];
  int events = 0;
  logic [PINS-1:0] last_pins;
  bit in_run = 1'b0;
  bit off_edge_seen = 1'b0;

  function automatic bit on_edge(input real t);
    real phase;
    phase = t - PERIOD * $floor(t / PERIOD + 0.5);
    return (phase < 0.001) && (phase > -0.001);
  endfunction

  // Catch a pin that moves between edges in test mode
  always @(pins)
    if (in_run && !on_edge($realtime) && !off_edge_seen) begin
      off_edge_seen = 1'b1;
      check(1'b0, "a macro pin changed between CLK edges in test mode");
    end

  // Decoded pattern and keys, from the pins
  int written [16][16];
  bit word_written [16];
  logic [15:0] key_sld [MAX_KEYS];
  logic [15:0] key_slbd [MAX_KEYS];
  int keys = 0;
  real search_sample_time [MAX_KEYS];
  real read_sample_time [16];
  int search_samples = 0;
  int read_samples = 0;
  bit count_readback = 1'b0;

  function automatic int symbol_of(input logic d1, input logic d2);
    if (d1 === 1'b1 && d2 === 1'b0) return 0;
    if (d1 === 1'b0 && d2 === 1'b1) return 1;
    if (d1 === 1'b0 && d2 === 1'b0) return 2;
    return -1;
  endfunction

  function automatic logic [15:0] reference_match(input logic [15:0] sld, input logic [15:0] slbd);
    for (int w = 0; w < 16; w++) begin
      reference_match[w] = 1'b1;
      for (int c = 0; c < 16; c++)
        if ((written[w][c] == 0 && sld[c]) || (written[w][c] == 1 && slbd[c]))
          reference_match[w] = 1'b0;
    end
  endfunction

  function automatic int popcount(input logic [15:0] v);
    popcount = 0;
    for (int i = 0; i < 16; i++) popcount += v[i];
  endfunction

  // Log the pins after each edge, with the edge's time
  always @(posedge CLK) begin
    real t;
    t = $realtime;
    #(0.1);
    for (int p = 0; p < PINS; p++)
      if (pins[p] !== last_pins[p]) begin
        if (in_run && events < MAX_EVENTS) begin
          event_time[events] = t;
          event_pin[events] = p;
          event_value[events] = pins[p];
          events++;
        end
        if (recording && vectors != 0)
          $fdisplay(vectors, "pin %0.3f %s %0d", t, pin_name(p), pins[p]);
      end
    if (in_run) begin
      for (int w = 0; w < 16; w++)
        if (last_pins[P_WL + w] === 1'b1 && WL_IN[w] === 1'b0 && WE1 === 1'b1) begin
          word_written[w] = 1'b1;
          for (int c = 0; c < 16; c++) begin
            written[w][c] = symbol_of(D1[c], D2[c]);
            if (written[w][c] < 0)
              check(1'b0, $sformatf("word %0d column %0d written with D1 = D2 = 1", w, c));
          end
        end
      if (last_pins[P_PRE_N] === 1'b0 && PRE_N === 1'b1 && keys < MAX_KEYS) begin
        key_sld[keys] = SLD;
        key_slbd[keys] = SLBD;
        check((SLD & SLBD) == 16'h0, $sformatf("key %0d drives SLD and SLBD of one column", keys));
        keys++;
      end
    end
    last_pins = pins;
  end

  // Compare the sequencer's expectation with the pattern on the pins, count
  // read-back errors and record the samples
  always @(posedge CLK) begin
    if (in_run && seq.sample_search) begin
      check(seq.wanted_match === reference_match(SLD, SLBD),
            $sformatf("search %0d: the sequencer expects MATCH %h, the written pattern gives %h",
                      search_samples, seq.wanted_match, reference_match(SLD, SLBD)));
      if (count_readback)
        for (int i = 0; i < 16; i++) if (MATCH[i] !== seq.wanted_match[i]) readback_errors++;
      if (recording && vectors != 0)
        for (int i = 0; i < 16; i++)
          $fdisplay(vectors, "expect %0.3f MATCH_%0d %0d", $realtime, i, seq.wanted_match[i]);
      if (search_samples < MAX_KEYS) search_sample_time[search_samples] = $realtime;
      search_samples++;
    end
    if (in_run && seq.sample_read) begin
      int w;
      w = -1;
      for (int i = 0; i < 16; i++) if (WL_IN[i] === 1'b1) w = i;
      check(RD === 1'b1 && w >= 0 && popcount(WL_IN) == 1,
            $sformatf("read sample %0d: RD and exactly one WL_IN must be high", read_samples));
      if (w >= 0)
        for (int c = 0; c < 16; c++)
          check(seq.expect_q1[c] === (written[w][c] == 0) && seq.expect_q2[c] === (written[w][c] == 1),
                $sformatf("read of word %0d column %0d: the sequencer expects Q1 %b Q2 %b, word holds symbol %0d",
                          w, c, seq.expect_q1[c], seq.expect_q2[c], written[w][c]));
      if (count_readback)
        for (int i = 0; i < 16; i++) begin
          if (Q1[i] !== seq.expect_q1[i]) readback_errors++;
          if (Q2[i] !== seq.expect_q2[i]) readback_errors++;
        end
      if (recording && vectors != 0) begin
        for (int i = 0; i < 16; i++)
          $fdisplay(vectors, "expect %0.3f Q1_%0d %0d", $realtime, i, seq.expect_q1[i]);
        for (int i = 0; i < 16; i++)
          $fdisplay(vectors, "expect %0.3f Q2_%0d %0d", $realtime, i, seq.expect_q2[i]);
      end
      if (read_samples < 16) read_sample_time[read_samples] = $realtime;
      read_samples++;
    end
  end

  // Event look-ups
  function automatic real nth_event(input int p, input bit v, input int n);
    int seen;
    seen = 0;
    for (int e = 0; e < events; e++)
      if (event_pin[e] == p && event_value[e] == v) begin
        if (seen == n) return event_time[e];
        seen++;
      end
    return -1.0;
  endfunction

  function automatic int count_between(input int first_pin, input int last_pin, input real t_from, input real t_to);
    count_between = 0;
    for (int e = 0; e < events; e++)
      if (event_pin[e] >= first_pin && event_pin[e] <= last_pin &&
          event_time[e] > t_from - 0.001 && event_time[e] < t_to - 0.001)
        count_between++;
  endfunction

  function automatic bit has_event(input int p, input bit v, input real t);
    for (int e = 0; e < events; e++)
      if (event_pin[e] == p && event_value[e] == v && event_time[e] > t - 0.001 && event_time[e] < t + 0.001)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic int controls_between(input real t_from, input real t_to);
    return count_between(P_WL, P_WE1, t_from, t_to) + count_between(P_SLD, P_BLPRE_N, t_from, t_to);
  endfunction

  // Pin timing of one run against the tables
  task automatic check_timing(input string run);
    real t0, t_search, t_read, base;
    int rises, key_bits;

    // Writes
    for (int w = 0; w < 16; w++) begin
      t0 = nth_event(P_WE0, 1'b1, w);
      check(t0 >= 0.0, $sformatf("%s: no WE0 rise for write %0d", run, w));
      if (t0 < 0.0) return;
      check(has_event(P_WL + w, 1'b1, t0 + 1 * PERIOD) && has_event(P_WL + w, 1'b0, t0 + 2 * PERIOD) &&
            has_event(P_WE0, 1'b0, t0 + 3 * PERIOD) && has_event(P_WE1, 1'b1, t0 + 4 * PERIOD) &&
            has_event(P_WL + w, 1'b1, t0 + 5 * PERIOD) && has_event(P_WL + w, 1'b0, t0 + 8 * PERIOD) &&
            has_event(P_WE1, 1'b0, t0 + 9 * PERIOD),
            $sformatf("%s: write of word %0d does not follow the write table", run, w));
      check(controls_between(t0, t0 + 10 * PERIOD) == 8,
            $sformatf("%s: write of word %0d moves %0d control pins, the table has 8",
                      run, w, controls_between(t0, t0 + 10 * PERIOD)));
      check(count_between(P_D1, P_D2 + 15, t0, t0 + 3 * PERIOD) == 0 &&
            count_between(P_D1, P_D2 + 15, t0 + 4 * PERIOD, t0 + 10 * PERIOD) == 0,
            $sformatf("%s: D1 or D2 moves outside edge 3 of write %0d", run, w));
      if (w < 15)
        check(nth_event(P_WE0, 1'b1, w + 1) == t0 + 10 * PERIOD,
              $sformatf("%s: write %0d does not start at edge 10 of write %0d", run, w + 1, w));
    end
    check(nth_event(P_WE0, 1'b1, 16) < 0.0, $sformatf("%s: more than 16 writes", run));

    // Searches
    t_search = nth_event(P_PRE_N, 1'b1, 0);
    check(t_search == t0 + 10 * PERIOD, $sformatf("%s: the first search does not start at edge 10 of the last write", run));
    check(count_between(P_D1, P_D2 + 15, t_search, t_search + 0.5) > 0 && D1 === 16'h0 && D2 === 16'h0 &&
          count_between(P_D1, P_D2 + 15, t_search + 0.5, 1.0e9) == 0,
          $sformatf("%s: D1 and D2 do not return to 0 at edge 10 of the last write", run));
    rises = 0;
    while (nth_event(P_PRE_N, 1'b1, rises) >= 0.0) rises++;
    check(rises == keys && rises == search_samples && rises > 0,
          $sformatf("%s: %0d PRE_N pulses, %0d keys, %0d MATCH samples", run, rises, keys, search_samples));
    for (int k = 0; k < rises; k++) begin
      t0 = nth_event(P_PRE_N, 1'b1, k);
      check(nth_event(P_PRE_N, 1'b0, k) == t0 + 2 * PERIOD,
            $sformatf("%s: PRE_N of search %0d is not high for two cycles", run, k));
      key_bits = popcount(key_sld[k]) + popcount(key_slbd[k]);
      check(count_between(P_SLD, P_SLBD + 15, t0, t0 + 0.5) == key_bits &&
            count_between(P_SLD, P_SLBD + 15, t0 + 0.5, t0 + 2 * PERIOD) == 0 &&
            count_between(P_SLD, P_SLBD + 15, t0 + 2 * PERIOD, t0 + 2 * PERIOD + 0.5) == key_bits,
            $sformatf("%s: the key of search %0d does not rise with PRE_N and return to 0 as it falls", run, k));
      check(controls_between(t0, t0 + 3 * PERIOD) == 2 + 2 * key_bits,
            $sformatf("%s: search %0d moves pins that the search table does not", run, k));
      check(k >= search_samples || search_sample_time[k] == t0 + 2 * PERIOD,
            $sformatf("%s: MATCH of search %0d is not sampled at its edge 2", run, k));
      if (k > 0)
        check(t0 - nth_event(P_PRE_N, 1'b0, k - 1) >= PERIOD,
              $sformatf("%s: PRE_N low for less than a cycle before search %0d", run, k));
    end

    // Read burst
    t_read = nth_event(P_RD, 1'b1, 0);
    check(t_read == t0 + 3 * PERIOD, $sformatf("%s: RD does not rise at the edge after the last search", run));
    check(nth_event(P_RD, 1'b1, 1) < 0.0 && nth_event(P_RD, 1'b0, 0) == t_read + 145 * PERIOD,
          $sformatf("%s: RD is not one pulse from edge 0 to edge 10 of the last word", run));
    check(read_samples == 16, $sformatf("%s: %0d Q samples, 16 expected", run, read_samples));
    for (int w = 0; w < 16; w++) begin
      base = t_read + 9 * w * PERIOD;
      check(has_event(P_BLPRE_N, 1'b0, base + 1 * PERIOD) && has_event(P_BLPRE_N, 1'b1, base + 2 * PERIOD) &&
            has_event(P_WL + w, 1'b1, base + 3 * PERIOD) && has_event(P_WL + w, 1'b0, base + 9 * PERIOD),
            $sformatf("%s: read of word %0d does not follow the read table", run, w));
      check(w >= read_samples || read_sample_time[w] == base + 9 * PERIOD,
            $sformatf("%s: Q of word %0d is not sampled at its edge 9", run, w));
    end
    check(controls_between(t_read, t_read + 146 * PERIOD) == 2 + 16 * 4,
          $sformatf("%s: the read burst moves %0d control pins, the table has 66",
                    run, controls_between(t_read, t_read + 146 * PERIOD)));
    check(events == count_between(0, PINS - 1, 0.0, t_read + 146 * PERIOD),
          $sformatf("%s: pins move after the read burst", run));
  endtask

  // Pattern and key coverage, from the pins
  task automatic check_coverage(input string run);
    bit in_row [3];
    bit in_column [16][3];
    bit key_one [16], key_zero [16];
    bit all_dont_care, one_column;
    logic [15:0] hit_by_full_key;
    for (int c = 0; c < 16; c++) for (int s = 0; s < 3; s++) in_column[c][s] = 1'b0;
    for (int w = 0; w < 16; w++) begin
      check(word_written[w], $sformatf("%s: word %0d never written", run, w));
      for (int s = 0; s < 3; s++) in_row[s] = 1'b0;
      for (int c = 0; c < 16; c++)
        if (written[w][c] >= 0) begin
          in_row[written[w][c]] = 1'b1;
          in_column[c][written[w][c]] = 1'b1;
        end
      check(in_row[0] && in_row[1] && in_row[2], $sformatf("%s: word %0d lacks a symbol", run, w));
    end
    for (int c = 0; c < 16; c++)
      check(in_column[c][0] && in_column[c][1] && in_column[c][2], $sformatf("%s: column %0d lacks a symbol", run, c));

    all_dont_care = 1'b0;
    one_column = 1'b0;
    for (int c = 0; c < 16; c++) begin
      key_one[c] = 1'b0;
      key_zero[c] = 1'b0;
    end
    for (int k = 0; k < keys; k++) begin
      if ((key_sld[k] | key_slbd[k]) == 16'h0) all_dont_care = 1'b1;
      if (popcount(key_sld[k] | key_slbd[k]) == 1) one_column = 1'b1;
      for (int c = 0; c < 16; c++) begin
        if (key_sld[k][c]) key_one[c] = 1'b1;
        if (key_slbd[k][c]) key_zero[c] = 1'b1;
      end
    end
    check(all_dont_care, $sformatf("%s: no all-don't-care key", run));
    check(one_column, $sformatf("%s: no key with one column specified", run));
    for (int c = 0; c < 16; c++)
      check(key_one[c] && key_zero[c], $sformatf("%s: column %0d is never searched with both '0' and '1'", run, c));
    hit_by_full_key = '0;
    for (int k = 0; k < keys; k++)
      if ((key_sld[k] | key_slbd[k]) == 16'hffff) hit_by_full_key |= reference_match(key_sld[k], key_slbd[k]);
    for (int w = 0; w < 16; w++)
      check(hit_by_full_key[w], $sformatf("%s: no fully specified key hits word %0d", run, w));
  endtask

  // Pass-through
  task automatic check_pass_through(input string what);
    check({WL_IN, RD, WE0, WE1, D1, D2, SLD, SLBD, PRE_N, BLPRE_N} ===
          {F_WL_IN, F_RD, F_WE0, F_WE1, F_D1, F_D2, F_SLD, F_SLBD, F_PRE_N, F_BLPRE_N},
          $sformatf("%s: the macro pins do not follow the F_ inputs", what));
    check(DONE === 1'b0 && PASS === 1'b0 && FAIL_ADDR === 4'd0,
          $sformatf("%s: DONE, PASS, FAIL_ADDR = %b %b %0d with TEST low", what, DONE, PASS, FAIL_ADDR));
  endtask

  task automatic set_f_idle;
    F_WL_IN = '0; F_RD = 0; F_WE0 = 0; F_WE1 = 0; F_D1 = '0; F_D2 = '0;
    F_SLD = '0; F_SLBD = '0; F_PRE_N = 0; F_BLPRE_N = 1;
  endtask

  integer seed = 7;

  task automatic set_f_random;
    F_WL_IN = $random(seed); F_RD = $random(seed); F_WE0 = $random(seed); F_WE1 = $random(seed);
    F_D1 = $random(seed); F_D2 = $random(seed); F_SLD = $random(seed); F_SLBD = $random(seed);
    F_PRE_N = $random(seed); F_BLPRE_N = $random(seed);
  endtask

  // One run: TEST high until DONE, held, then low
  int run_cycles = 0;
  int first_change_cycles = 0;

  task automatic run_test(input string run, input bit want_pass, input int want_addr,
                          input bit timing, input bit scramble_f);
    int n, start_cycle, change_cycle;
    bit held_ok;
    logic pass_seen;
    logic [3:0] addr_seen;
    events = 0;
    keys = 0;
    search_samples = 0;
    read_samples = 0;
    off_edge_seen = 1'b0;
    for (int w = 0; w < 16; w++) word_written[w] = 1'b0;
    $display("%s: TEST rises at %0.3f ns", run, $realtime);
    in_run = 1'b1;
    TEST = 1'b1;
    start_cycle = cycle;
    change_cycle = -1;
    n = 0;
    while (DONE !== 1'b1 && n < RUN_CYCLES) begin
      @(negedge CLK);
      if (scramble_f && n >= 2) set_f_random;
      if (change_cycle < 0 && pins !== idle_pins) change_cycle = cycle;
      n++;
    end
    check(DONE === 1'b1, $sformatf("%s: no DONE within %0d cycles", run, RUN_CYCLES));
    run_cycles = cycle - start_cycle;
    first_change_cycles = cycle - change_cycle;
    $display("%s: DONE at %0.3f ns, %0d cycles after TEST, PASS = %b, FAIL_ADDR = %0d",
             run, $realtime, run_cycles, PASS, FAIL_ADDR);
    check(PASS === want_pass, $sformatf("%s: PASS = %b, expected %b", run, PASS, want_pass));
    check(FAIL_ADDR === 4'(want_addr), $sformatf("%s: FAIL_ADDR = %0d, expected %0d", run, FAIL_ADDR, want_addr));
    if (timing) begin
      check_timing(run);
      check_coverage(run);
    end

    // Hold TEST: DONE and the result must stay
    if (scramble_f) set_f_idle;
    held_ok = 1'b1;
    pass_seen = PASS;
    addr_seen = FAIL_ADDR;
    for (int i = 0; i < 20; i++) begin
      @(negedge CLK);
      if (!(DONE === 1'b1 && PASS === pass_seen && FAIL_ADDR === addr_seen && pins === idle_pins)) held_ok = 1'b0;
    end
    check(held_ok, $sformatf("%s: result or idle pins moved while TEST stayed high", run));
    in_run = 1'b0;
    recording = 1'b0;

    // Drop TEST: pass-through and cleared result within three cycles
    TEST = 1'b0;
    repeat (3) @(negedge CLK);
    check_pass_through($sformatf("%s, after TEST fell", run));
    repeat (2) @(negedge CLK);
  endtask

  // Report
  function automatic void report();
    $display("checks = %0d", checks);
    $display("readback_errors = %0d", readback_errors);
    $display("rule_errors = %0d", macro.rule_errors);
    $display("failures = %0d", failures);
  endfunction

  string vectors_file;

  initial begin
    last_pins = '0;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    if (!$value$plusargs("temp=%f", temp)) temp = 27.0;
    $display("marta_seq_tb: VDD = %0.3f V, TEMP = %0.1f C", vdd, temp);
    if ($value$plusargs("vectors=%s", vectors_file)) begin
      vectors = $fopen(vectors_file, "w");
      if (vectors == 0) begin
        $display("FAIL: cannot write %s", vectors_file);
        $finish;
      end
      $fdisplay(vectors, "# marta_seq vectors, CLK 2.5 ns");
      $fdisplay(vectors, "# Generated by tools/record_vectors.py from tb/marta_seq_tb.sv on the model at its built-in values; do not edit.");
    end

    // Power-up in pass-through at the idle levels
    RST_N = 1'b0;
    TEST = 1'b0;
    set_f_idle;
    #(0.001);
    last_pins = pins;
    check(pins === idle_pins, "pins are not at their idle levels at power-up");
    if (vectors != 0)
      for (int p = 0; p < PINS; p++) $fdisplay(vectors, "pin 0.000 %s %0d", pin_name(p), idle_pins[p]);
    #(1.0 - 0.001);
    RST_N = 1'b1;

    // Run 1: good model, recorded and counted
    recording = 1'b1;
    count_readback = 1'b1;
    run_test("run 1 (good model)", 1'b1, 0, 1'b1, 1'b0);
    count_readback = 1'b0;
    if (vectors != 0) $fclose(vectors);
    $display("run 1: %0d cycles from TEST to DONE, %0d from the first pin change (%0.1f ns)",
             run_cycles, first_change_cycles, first_change_cycles * PERIOD);
    $display("run 1: %0d keys searched", keys);

    // Pass-through with TEST low
    isolate = 1'b1;
    for (int i = 0; i < 64; i++) begin
      @(negedge CLK);
      set_f_random;
      #(0.1);
      check_pass_through($sformatf("pass-through vector %0d", i));
      @(posedge CLK);
      #(0.1);
      check_pass_through($sformatf("pass-through vector %0d after an edge", i));
    end
    @(negedge CLK);
    set_f_idle;
    @(negedge CLK);
    isolate = 1'b0;
    $display("pass-through: 64 vectors checked");

    // Run 2: TEST toggled, F_ inputs moving during the run
    run_test("run 2 (good model, F_ inputs moving)", 1'b1, 0, 1'b1, 1'b1);

    // Abort in the first search: pass-through and a clean result at once
    @(negedge CLK);
    TEST = 1'b1;
    in_run = 1'b1;
    wait (PRE_N === 1'b1);
    @(negedge CLK);
    TEST = 1'b0;
    repeat (3) @(negedge CLK);
    in_run = 1'b0;
    check_pass_through("abort in the first search");
    repeat (2) @(negedge CLK);
    run_test("run 3 (after an abort)", 1'b1, 0, 1'b1, 1'b0);

    // Faults at the macro's outputs
    fault_q_word = 6; fault_q_bit = 4;
    run_test("run 4 (Q1[4] of word 6 inverted)", 1'b0, 6, 1'b0, 1'b0);
    fault_q_word = 15; fault_q_bit = 31;
    run_test("run 5 (Q2[15] of word 15 inverted)", 1'b0, 15, 1'b0, 1'b0);
    fault_q_word = 0; fault_q_bit = 0;
    run_test("run 6 (Q1[0] of word 0 inverted)", 1'b0, 0, 1'b0, 1'b0);
    fault_q_word = 3; fault_q_bit = 16; fault_q_unknown = 1'b1;
    run_test("run 7 (Q2[0] of word 3 unknown)", 1'b0, 3, 1'b0, 1'b0);
    fault_q_word = -1; fault_q_unknown = 1'b0;
    fault_match_word = 9; fault_match_value = 1'b0;
    run_test("run 8 (MATCH[9] stuck at 0)", 1'b0, 9, 1'b0, 1'b0);
    fault_match_word = 2; fault_match_value = 1'b1;
    fault_q_word = 0; fault_q_bit = 7;
    run_test("run 9 (MATCH[2] stuck at 1, Q1[7] of word 0 inverted)", 1'b0, 2, 1'b0, 1'b0);
    fault_match_word = -1;
    fault_q_word = -1;
    run_test("run 10 (good model again)", 1'b1, 0, 1'b0, 1'b0);

    check(macro.rule_errors == 0, $sformatf("the model counted %0d pin-rule violations", macro.rule_errors));
    report();
    $finish;
  end

endmodule
