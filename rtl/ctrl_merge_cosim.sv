`timescale 1ps / 1ps

// d_cosim runs icarus at the top module's time unit, so a unit of 1 ps keeps the order of
// edges that lie closer than 1 ns apart.
// d_cosim fills the input ports in turn from one list, most significant bit first, and
// mishandles a port over 32 bits: the list ck2x ckc rst_n thc[15:1] thf[15:1] fills ctl, then fine
module ctrl_merge_cosim (
    input  logic [17:0] ctl,
    input  logic [14:0] fine,
    output logic [6:0]  d
);

  ctrl_merge merge (
      .ck2x (ctl[17]),
      .ckc  (ctl[16]),
      .rst_n(ctl[15]),
      .thc  (ctl[14:0]),
      .thf  (fine),
      .d    (d)
  );

endmodule
