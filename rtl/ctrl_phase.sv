`timescale 1ns / 1ps

module ctrl_phase (
    input  logic ck2x,
    input  logic sync,
    input  logic rst_n,
    output logic ckc,
    output logic trk,
    output logic ckf
);

  logic sync_s;
  logic half;
  // separate registers so the subTHA's and the fine bank's clocks load different drivers
  logic follow_trk;
  logic follow_ckf;

  // sync is sampled mid-pulse (q1) so a skew of up to a quarter period either way is harmless
  always_ff @(negedge ck2x or negedge rst_n)
    if (!rst_n) sync_s <= 1'b0;
    else        sync_s <= sync;

  // half is high from q0 to q2; a sampled sync makes the next rising edge a q2
  always_ff @(posedge ck2x or negedge rst_n)
    if (!rst_n)      half <= 1'b0;
    else if (sync_s) half <= 1'b0;
    else             half <= ~half;

  always_ff @(negedge ck2x or negedge rst_n)
    if (!rst_n) begin
      follow_trk <= 1'b0;
      follow_ckf <= 1'b0;
    end else begin
      follow_trk <= half;
      follow_ckf <= half;
    end

  assign ckc = ~half;
  assign trk = follow_trk;
  assign ckf = follow_ckf;

endmodule
