// =============================================================================
// ruspeak_ctrl.sv  power-down and trim decoder of the bias tree
// =============================================================================
`timescale 1ns / 1ps

module ruspeak_ctrl (
    input  logic       pd,
    input  logic [2:0] trim,
    output logic       en,
    output logic [2:0] th
);
  // pd is the reset: the AND with !pd holds every output at 0, even while trim is X or Z.
  // Codes 4 to 7 select all three legs, as code 3 does.
  always_comb begin
    en    = !pd;
    th[0] = !pd && (trim > 3'd0);
    th[1] = !pd && (trim > 3'd1);
    th[2] = !pd && (trim > 3'd2);
  end
endmodule
