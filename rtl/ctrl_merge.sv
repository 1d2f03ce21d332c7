`timescale 1ns / 1ps

module ctrl_merge (
    input  logic        ck2x,
    input  logic        ckc,
    input  logic        rst_n,
    input  logic [15:1] thc,
    input  logic [15:1] thf,
    output logic [6:0]  d
);

  logic [15:1] thc_q;
  logic [15:1] thf_q;

  function automatic logic [3:0] ones(input logic [15:1] therm);
    logic [3:0] count;
    count = '0;
    for (int i = 1; i <= 15; i++) count = count + 4'(therm[i]);
    return count;
  endfunction

  // majority of three neighbours with T(0) = 1 and T(16) = 0: the rule by which the ladder's
  // decoder picks the sub-range, so that a lone bubble gives both the same coarse code
  function automatic logic [15:1] filtered(input logic [15:1] therm);
    logic [16:0] t;
    logic [15:1] f;
    t = {1'b0, therm, 1'b1};
    for (int i = 1; i <= 15; i++) f[i] = (t[i-1] & t[i]) | (t[i] & t[i+1]) | (t[i-1] & t[i+1]);
    return f;
  endfunction

  function automatic logic [6:0] merge(input logic [3:0] coarse, input logic [3:0] fine);
    int sum;
    sum = 8 * int'(coarse) + int'(fine) - 4;
    if (sum < 0) return 7'd0;
    if (sum > 127) return 7'd127;
    return 7'(sum);
  endfunction

  // coarse word at q1, while ckc is low and the coarse latches hold
  always_ff @(negedge ck2x or negedge rst_n)
    if (!rst_n)    thc_q <= '0;
    else if (!ckc) thc_q <= thc;

  // fine word at q2 (ckc still low at the edge) and output at q0 (ckc high)
  always_ff @(posedge ck2x or negedge rst_n)
    if (!rst_n) begin
      thf_q <= '0;
      d     <= '0;
    end else if (!ckc) begin
      thf_q <= thf;
    end else begin
      d <= merge(ones(filtered(thc_q)), ones(thf_q));
    end

endmodule
