// MARTA test-mode sequencer

module marta_seq (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        TEST,

  input  logic [15:0] F_WL_IN,
  input  logic        F_RD,
  input  logic        F_WE0,
  input  logic        F_WE1,
  input  logic [15:0] F_D1,
  input  logic [15:0] F_D2,
  input  logic [15:0] F_SLD,
  input  logic [15:0] F_SLBD,
  input  logic        F_PRE_N,
  input  logic        F_BLPRE_N,

  output logic [15:0] WL_IN,
  output logic        RD,
  output logic        WE0,
  output logic        WE1,
  output logic [15:0] D1,
  output logic [15:0] D2,
  output logic [15:0] SLD,
  output logic [15:0] SLBD,
  output logic        PRE_N,
  output logic        BLPRE_N,

  input  logic [15:0] MATCH,
  input  logic [15:0] Q1,
  input  logic [15:0] Q2,

  output logic        DONE,
  output logic        PASS,
  output logic [3:0]  FAIL_ADDR
);

  localparam int FLUSH = 7;

  // Pattern and keys
  // Symbol of word w, column c is (w + c) mod 3: 0 is '0', 1 is '1', 2 is X.
  // It depends on the word's class (w mod 3) alone. Keys 0 to 15 hit their
  // own word and put bit k[0] where it holds X, so the keys of words w and
  // w + 3 differ exactly at that class's masks. Key 16 is all don't-care,
  // 17 and 18 specify one column, and 19 is word 1's key on columns 0 to 7
  // with the other bit at its masks.
  function automatic int symbol(input int word, input int column);
    return (word + column) % 3;
  endfunction

  function automatic logic [31:0] special_key(input int index);
    logic [15:0] sld, slbd;
    sld = '0;
    slbd = '0;
    if (index == 17) sld[0] = 1'b1;
    if (index == 18) slbd[15] = 1'b1;
    if (index == 19)
      for (int c = 0; c < 8; c++) begin
        if (symbol(1, c) == 1) sld[c] = 1'b1;
        else slbd[c] = 1'b1;
      end
    return {slbd, sld};
  endfunction

  // TEST synchroniser
  // mode selects the macro pins. run follows it a cycle later and is the
  // asynchronous reset of every run register, so RST_N low or TEST low
  // clears the run without a gate in front of any flip-flop. run is fed
  // through shadow, a copy of mode, to keep mode's load off its path;
  // RST_N in shadow's input only keeps synthesis from merging the two.
  logic test_meta, mode, shadow, run;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      test_meta <= 1'b0;
      mode <= 1'b0;
      shadow <= 1'b0;
      run <= 1'b0;
    end else begin
      test_meta <= TEST;
      mode <= test_meta;
      shadow <= test_meta && RST_N;
      run <= shadow;
    end

  // Timing rules of the logic below
  // At the slow corner a flip-flop leaves about 1.3 ns of a 2.5 ns cycle, so
  // every register is one or two gates from its sources, no control drives
  // more than about a dozen loads, and the wide buses take their timing from
  // small registers of the word's or key's class. Every run register resets
  // to 0, because the set flip-flop is 0.6 ns slower; a one-hot register gets
  // its first bit from started.

  // Step rings, words and word class
  logic started, last_write, last_read, rotate, rotate_class, class_write, class_read;
  logic [9:0] write_step;
  logic [2:0] search_step;
  logic [9:1] read_step;
  logic read_start, finished;
  logic [FLUSH-1:0] flush;
  logic [15:0] word;
  logic [2:0] word_class;
  logic key_last;

  always_ff @(posedge CLK or negedge run)
    if (!run) begin
      started <= 1'b0;
      last_write <= 1'b0;
      last_read <= 1'b0;
      rotate <= 1'b0;
      rotate_class <= 1'b0;
      class_write <= 1'b0;
      class_read <= 1'b0;
      write_step <= '0;
      search_step <= '0;
      read_step <= '0;
      read_start <= 1'b0;
      flush <= '0;
      finished <= 1'b0;
      word <= '0;
      word_class <= '0;
    end else begin
      started <= 1'b1;
      last_write <= write_step[8] && word[15];
      last_read <= read_step[8] && word[15];
      write_step <= {write_step[8:0], !started || (write_step[9] && !last_write)};
      search_step <= {search_step[1:0], last_write || (search_step[2] && !key_last)};
      read_start <= search_step[2] && key_last;
      read_step <= {read_step[8:1], read_start || (read_step[9] && !last_read)};
      flush <= {flush[FLUSH-2:0], last_read};
      finished <= flush[FLUSH-1] || finished;

      // Step to the next word after step 9; words 15 and 0 share a class
      rotate <= write_step[8] || read_step[8];
      class_write <= write_step[7] && !word[15];
      class_read <= read_step[7] && !word[15];
      rotate_class <= class_write || class_read;
      word[0] <= !started || (rotate ? word[15] : word[0]);
      word[15:1] <= rotate ? word[14:0] : word[15:1];
      word_class[0] <= !started || (rotate_class ? word_class[2] : word_class[0]);
      word_class[2:1] <= rotate_class ? word_class[1:0] : word_class[2:1];
    end

  // Key class
  // The key of the next search: its class and parity while it is one of the
  // 16 hit keys (key_odd, key_even), which period of six it is in, then one
  // bit for each special key and one past the last. The specials step after
  // search step 0 and the rest after step 1, which splits the load between
  // the two ring bits; by step 2 all of them show the next key.
  logic [2:0] key_odd, key_even, key_period;
  logic [4:0] key_special;
  logic key_hit_last, period_step;

  assign key_last = key_special[4];

  always_ff @(posedge CLK or negedge run)
    if (!run) begin
      key_odd <= '0;
      key_even <= '0;
      key_period <= '0;
      key_special <= '0;
      key_hit_last <= 1'b0;
      period_step <= 1'b0;
    end else begin
      // Start at key 0 (class 0, even, first period)
      key_odd <= search_step[1] ? {key_even[1:0], key_even[2]} & {3{!key_hit_last}} : key_odd;
      key_even[0] <= !started || (search_step[1] ? key_odd[2] && !key_hit_last : key_even[0]);
      key_even[2:1] <= search_step[1] ? key_odd[1:0] & {2{!key_hit_last}} : key_even[2:1];
      key_hit_last <= search_step[1] ? key_even[2] && key_period[2] : key_hit_last;
      period_step <= search_step[0] && key_odd[2];
      key_period[0] <= !started || (period_step ? key_period[2] : key_period[0]);
      key_period[2:1] <= period_step ? key_period[1:0] : key_period[2:1];
      key_special <= search_step[0] ? {key_special[3:0], key_hit_last} : key_special;
    end

  // Key windows
  // A window register holds its class or special bit during steps 0 and 1
  // of a search and is 0 otherwise, so the key pins need no gate of their own.
  logic key_start, window_hold;
  logic [2:0] window_any, window_odd, window_even;
  logic [3:0] window_special;

  always_ff @(posedge CLK or negedge run)
    if (!run) begin
      key_start <= 1'b0;
      window_hold <= 1'b0;
      window_any <= '0;
      window_odd <= '0;
      window_even <= '0;
      window_special <= '0;
    end else begin
      key_start <= (write_step[8] && word[15]) || (search_step[1] && !key_special[4]);
      window_hold <= key_start;
      window_any <= (key_odd | key_even) & {3{key_start}} | window_any & {3{window_hold}};
      window_odd <= key_odd & {3{key_start}} | window_odd & {3{window_hold}};
      window_even <= key_even & {3{key_start}} | window_even & {3{window_hold}};
      window_special <= key_special[3:0] & {4{key_start}} | window_special & {4{window_hold}};
    end

  // Codes of the word and key
  // A word's code on (D1, D2) and its read-back on (Q1, Q2) depend on its
  // class alone, and a key's bits on the window registers alone.
  function automatic logic [31:0] code_of_class(input logic [2:0] class_bits);
    code_of_class = '0;
    for (int c = 0; c < 16; c++)
      for (int r = 0; r < 3; r++) begin
        if (symbol(r, c) == 0) code_of_class[c] = code_of_class[c] | class_bits[r];
        if (symbol(r, c) == 1) code_of_class[16 + c] = code_of_class[16 + c] | class_bits[r];
      end
  endfunction

  function automatic logic [31:0] key_of_windows(input logic [2:0] any, input logic [2:0] odd,
                                                 input logic [2:0] even, input logic [3:0] special);
    key_of_windows = '0;
    for (int c = 0; c < 16; c++)
      for (int r = 0; r < 3; r++)
        case (symbol(r, c))
          0: key_of_windows[16 + c] = key_of_windows[16 + c] | any[r];
          1: key_of_windows[c] = key_of_windows[c] | any[r];
          default: begin
            key_of_windows[c] = key_of_windows[c] | odd[r];
            key_of_windows[16 + c] = key_of_windows[16 + c] | even[r];
          end
        endcase
    for (int k = 0; k < 4; k++)
      if (special[k]) key_of_windows = key_of_windows | special_key(16 + k);
  endfunction

  // Macro pins in test mode
  // Each pin register takes the level that the table gives after the edge
  // that ends the current step. BLPRE_N is kept inverted so that its register
  // resets to 0.
  logic [15:0] wl_q, d1_q, d2_q, sld_q, slbd_q;
  logic rd_q, we0_q, we1_q, pre_n_q, blpre_q;
  logic wl_on;
  logic [2:0] data_class;
  logic [15:0] data1, data2, key_sld, key_slbd;

  assign {data2, data1} = code_of_class(data_class);
  assign {key_slbd, key_sld} = key_of_windows(window_any, window_odd, window_even, window_special);

  always_ff @(posedge CLK or negedge run)
    if (!run) begin
      wl_on <= 1'b0;
      data_class <= '0;
      wl_q <= '0;
      rd_q <= 1'b0;
      we0_q <= 1'b0;
      we1_q <= 1'b0;
      d1_q <= '0;
      d2_q <= '0;
      sld_q <= '0;
      slbd_q <= '0;
      pre_n_q <= 1'b0;
      blpre_q <= 1'b0;
    end else begin
      // Open WL_IN in write steps 1 and 5 to 7 and in read steps 3 to 8
      wl_on <= write_step[0] || write_step[4] || read_step[2] ||
               (wl_on && !(write_step[1] || write_step[7] || read_step[8]));
      wl_q <= word & {16{wl_on}};

      we0_q <= write_step[0] || (we0_q && !write_step[3]);
      we1_q <= write_step[4] || (we1_q && !write_step[9]);
      rd_q <= read_start || (rd_q && !flush[0]);
      blpre_q <= read_step[1];
      pre_n_q <= search_step[0] || search_step[1];
      sld_q <= key_sld;
      slbd_q <= key_slbd;

      // Take the word's class a cycle before edge 3, and drop it after the last write
      data_class <= write_step[2] ? word_class : (data_class & {3{!last_write}});
      d1_q <= data1;
      d2_q <= data2;
    end

  // Expected results
  // Q1 and Q2 are compared with the current word's code. MATCH is compared
  // with the key on the pins: a word misses where it stores '0' under SLD or
  // '1' under SLBD, as the compare stacks do. The misses of each word are
  // gathered in three column groups of at most four.
  function automatic logic [47:0] match_groups(input logic [15:0] sld, input logic [15:0] slbd);
    match_groups = '1;
    for (int w = 0; w < 16; w++)
      for (int c = 0; c < 16; c++)
        if ((symbol(w, c) == 0 && sld[c]) || (symbol(w, c) == 1 && slbd[c]))
          match_groups[3 * w + (c < 6 ? 0 : c < 12 ? 1 : 2)] = 1'b0;
  endfunction

  logic [15:0] expect_q1, expect_q2, wanted_match;
  logic [47:0] match_group;

  always_ff @(posedge CLK) begin
    {expect_q2, expect_q1} <= code_of_class(word_class);
    match_group <= match_groups(sld_q, slbd_q);
  end

  always_comb
    for (int w = 0; w < 16; w++) wanted_match[w] = &match_group[3 * w +: 3];

  // Samples
  // MATCH is sampled at search step 2 and Q1, Q2 at read step 9. Compare with
  // == inside the if, so that an unknown sampled bit takes the else branch
  // and counts as a difference in simulation.
  logic sample_search, sample_read;
  logic [15:0] search_differs, word_sampled;
  logic [31:0] read_differs;

  assign sample_search = search_step[2];
  assign sample_read = read_step[9];

  always_ff @(posedge CLK) begin
    for (int i = 0; i < 16; i++) begin
      if (MATCH[i] == wanted_match[i]) search_differs[i] <= 1'b0;
      else search_differs[i] <= 1'b1;
      if (Q1[i] == expect_q1[i]) read_differs[i] <= 1'b0;
      else read_differs[i] <= 1'b1;
      if (Q2[i] == expect_q2[i]) read_differs[16 + i] <= 1'b0;
      else read_differs[16 + i] <= 1'b1;
    end
    word_sampled <= word;
  end

  // Reduce to the words that differed, in short stages
  logic search_valid, read_valid;
  logic [15:0] search_vector, search_vector_c, search_vector_d, read_word_b, read_word_c, candidate;
  logic [3:0] search_groups;
  logic [1:0] search_halves;
  logic [7:0] read_groups;
  logic search_any, read_any, candidate_any;

  always_ff @(posedge CLK or negedge run)
    if (!run) begin
      search_valid <= 1'b0;
      read_valid <= 1'b0;
      search_vector <= '0;
      search_groups <= '0;
      search_halves <= '0;
      read_groups <= '0;
      search_any <= 1'b0;
      read_any <= 1'b0;
      candidate_any <= 1'b0;
    end else begin
      search_valid <= sample_search;
      read_valid <= sample_read;
      search_vector <= search_differs & {16{search_valid}};
      for (int g = 0; g < 4; g++) search_groups[g] <= search_valid && (|search_differs[4 * g +: 4]);
      for (int g = 0; g < 8; g++) read_groups[g] <= read_valid && (|read_differs[4 * g +: 4]);
      search_halves <= {|search_groups[3:2], |search_groups[1:0]};
      search_any <= |search_halves;
      read_any <= |read_groups;
      candidate_any <= search_any || read_any;
    end

  always_ff @(posedge CLK) begin
    read_word_b <= word_sampled;
    read_word_c <= read_word_b;
    search_vector_c <= search_vector;
    search_vector_d <= search_vector_c;
    candidate <= search_vector_d | (read_word_c & {16{read_any}});
  end

  // First failure
  // Searches come before reads, so the first vector with a difference is
  // the first failure in test order.
  logic failed;
  logic [15:0] first_vector;

  always_ff @(posedge CLK or negedge run)
    if (!run) begin
      failed <= 1'b0;
      first_vector <= '0;
    end else begin
      failed <= failed || candidate_any;
      first_vector <= first_vector | (candidate & {16{!failed}});
    end

  // Encode the lowest word of the first vector in three short stages
  logic [3:0] group_any, group_first;
  logic [1:0] group_low [4];
  logic [1:0] low_held [4];
  logic [3:0] fail_addr_next;

  always_ff @(posedge CLK) begin
    for (int g = 0; g < 4; g++) begin
      group_any[g] <= |first_vector[4 * g +: 4];
      group_low[g][0] <= !first_vector[4 * g] && (first_vector[4 * g + 1] || !first_vector[4 * g + 2]);
      group_low[g][1] <= !first_vector[4 * g] && !first_vector[4 * g + 1];
      low_held[g] <= group_low[g];
    end
    group_first[0] <= group_any[0];
    group_first[1] <= !group_any[0] && group_any[1];
    group_first[2] <= !group_any[0] && !group_any[1] && group_any[2];
    group_first[3] <= !group_any[0] && !group_any[1] && !group_any[2] && group_any[3];
    fail_addr_next[3] <= group_first[2] || group_first[3];
    fail_addr_next[2] <= group_first[1] || group_first[3];
    for (int b = 0; b < 2; b++)
      fail_addr_next[b] <= (group_first[0] && low_held[0][b]) || (group_first[1] && low_held[1][b]) ||
                           (group_first[2] && low_held[2][b]) || (group_first[3] && low_held[3][b]);
  end

  // Result
  logic done_q, pass_q;
  logic [3:0] fail_addr_q;

  always_ff @(posedge CLK or negedge run)
    if (!run) begin
      done_q <= 1'b0;
      pass_q <= 1'b0;
      fail_addr_q <= '0;
    end else if (finished) begin
      done_q <= 1'b1;
      pass_q <= !failed;
      fail_addr_q <= fail_addr_next;
    end

  // Outputs
  assign WL_IN = mode ? wl_q : F_WL_IN;
  assign RD = mode ? rd_q : F_RD;
  assign WE0 = mode ? we0_q : F_WE0;
  assign WE1 = mode ? we1_q : F_WE1;
  assign D1 = mode ? d1_q : F_D1;
  assign D2 = mode ? d2_q : F_D2;
  assign SLD = mode ? sld_q : F_SLD;
  assign SLBD = mode ? slbd_q : F_SLBD;
  assign PRE_N = mode ? pre_n_q : F_PRE_N;
  assign BLPRE_N = mode ? !blpre_q : F_BLPRE_N;

  assign DONE = done_q;
  assign PASS = pass_q;
  assign FAIL_ADDR = fail_addr_q;

endmodule
