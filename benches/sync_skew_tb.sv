`timescale 1ns / 1ps

module sync_skew_tb;

  localparam real HALF = 3.125;
  localparam real PERIOD = 4 * HALF;

  logic ck2x = 1'b0;
  logic sync = 1'b0;
  logic rst_n = 1'b0;
  logic ckc, trk, ckf;
  int failures = 0;
  int checks = 0;
  real releases[2] = '{0.5 * HALF, 2.5 * HALF};
  real skews[7] = '{0.1, 0.6, 1.5, 2.5, 2.8, PERIOD - 0.4, PERIOD - 2.8};

  ctrl_phase dut (.ck2x(ck2x), .sync(sync), .rst_n(rst_n), .ckc(ckc), .trk(trk), .ckf(ckf));

  // ck2x rises at odd multiples of HALF; the front end's q0 is the rising edge at HALF + k * PERIOD
  always #(HALF) ck2x = ~ck2x;

  function automatic bit at_q0(real t);
    real phase = (t - HALF) / PERIOD;
    return phase - $floor(phase) < 0.01 || phase - $floor(phase) > 0.99;
  endfunction

  task automatic next_q0;
    do @(posedge ck2x); while (!at_q0($realtime));
  endtask

  // reset released `unreset` after a q0, then one sync pulse `skew` after a later q0
  task automatic run(input real unreset, input real skew);
    rst_n = 1'b0;
    next_q0();
    #(unreset) rst_n = 1'b1;
    repeat (2) next_q0();
    #(skew) sync = 1'b1;
    #(2 * HALF) sync = 1'b0;
    repeat (2) next_q0();
    repeat (8) begin
      @(posedge ck2x);
      #0.5;
      checks++;
      if (at_q0($realtime - 0.5)) begin
        if (ckc !== 1'b0 || ckf !== 1'b0 || trk !== 1'b0) failures++;
      end else if (ckc !== 1'b1 || ckf !== 1'b1 || trk !== 1'b1) begin
        failures++;
      end
    end
  endtask

  initial begin
    foreach (releases[i])
      foreach (skews[j])
        run(releases[i], skews[j]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
