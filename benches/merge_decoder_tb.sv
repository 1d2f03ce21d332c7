`timescale 1ns / 1ps

module merge_decoder_tb;

  logic ck2x = 1'b0;
  logic ckc = 1'b0;
  logic rst_n = 1'b0;
  logic [15:1] thc = '0;
  logic [15:1] thf = 15'b000_0000_0000_1111;
  logic [6:0] d;
  int mismatches = 0;
  int unresolved = 0;
  int shorted = 0;

  ctrl_merge dut (.ck2x(ck2x), .ckc(ckc), .rst_n(rst_n), .thc(thc), .thf(thf), .d(d));

  // decoder of the ladder: majority filter, then one_C = T'(C) & ~T'(C+1) switches tap 8C+4
  // (taps -3..4 for C = 0, 124..131 for C = 15) and two_C = T'(C) & ~T'(C+2) taps 8C+5..8C+11
  function automatic logic [16:0] filtered(input logic [15:1] therm);
    logic [16:0] t;
    logic [16:0] f;
    t = {1'b0, therm, 1'b1};
    f[0] = 1'b1;
    f[16] = 1'b0;
    for (int i = 1; i <= 15; i++) f[i] = (t[i-1] & t[i]) | (t[i] & t[i+1]) | (t[i-1] & t[i+1]);
    return f;
  endfunction

  // enabled taps, bit i + 4 for tap i in -4..131
  function automatic logic [135:0] enabled(input logic [15:1] therm);
    logic [16:0] f;
    logic [17:0] g;
    logic [135:0] taps;
    f = filtered(therm);
    g = {1'b0, f};
    taps = '0;
    for (int c = 0; c <= 15; c++) begin
      if (g[c] & ~g[c+1]) begin
        if (c == 0) for (int i = -3; i <= 4; i++) taps[i+4] = 1'b1;
        else if (c == 15) for (int i = 124; i <= 131; i++) taps[i+4] = 1'b1;
        else taps[8*c+4+4] = 1'b1;
      end
    end
    for (int c = 0; c <= 14; c++)
      if (g[c] & ~g[c+2]) for (int i = 8*c+5; i <= 8*c+11; i++) taps[i+4] = 1'b1;
    return taps;
  endfunction

  function automatic logic [135:0] window(input int c);
    logic [135:0] taps = '0;
    for (int i = 8*c-3; i <= 8*c+11; i++) taps[i+4] = 1'b1;
    return taps;
  endfunction

  function automatic int bubbles(input logic [15:1] therm);
    int best = 16;
    for (int c = 0; c <= 15; c++) begin
      int distance = 0;
      for (int i = 1; i <= 15; i++) distance += (therm[i] != (i <= c));
      if (distance < best) best = distance;
    end
    return best;
  endfunction

  task automatic convert(input logic [15:1] word);
    thc = word;
    ckc = 1'b0;
    #1 ck2x = 1'b1;
    #1 ck2x = 1'b0;
    #1 ckc = 1'b1;
    #1 ck2x = 1'b1;
    #1 ck2x = 1'b0;
  endtask

  initial begin
    #1 rst_n = 1'b1;
    for (int word = 0; word < 32768; word++) begin
      logic [135:0] taps;
      int selected;
      int lines[16];
      convert(word[14:0]);
      taps = enabled(word[14:0]);
      selected = -1;
      for (int c = 0; c <= 15; c++) if (taps == window(c)) selected = c;
      for (int k = 0; k < 15; k++) lines[k] = 0;
      for (int i = -4; i <= 131; i++) if (taps[i+4]) lines[((i % 15) + 15) % 15]++;
      if (bubbles(word[14:0]) <= 1)
        for (int k = 0; k < 15; k++) if (lines[k] > 1) begin
          shorted++;
          break;
        end
      if (selected < 0) begin
        if (bubbles(word[14:0]) <= 1) begin
          unresolved++;
          $display("no single sub-range for %b", word[14:0]);
        end
      end else if (d != 7'(8 * selected)) begin
        mismatches++;
        $display("thc %b: decoder sub-range %0d, merge code %0d", word[14:0], selected, d);
      end
    end
    $display("mismatches = %0d", mismatches);
    $display("unresolved_single_bubbles = %0d", unresolved);
    $display("shorted_single_bubbles = %0d", shorted);
    $finish;
  end

endmodule
