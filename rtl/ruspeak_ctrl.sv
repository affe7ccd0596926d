// Ruspeak control logic: power-down and tail-current trim decoder.
//
// en    = !pd                      (every bias leg off in power-down)
// th[i] = !pd && (trim > i)        (thermometer: 0 -> 0000000, 3 -> 0000111, 7 -> 1111111)
//
// Purely combinational. pd acts as the reset: while pd = 1 every output is 0,
// whatever trim is, even when trim is X or Z (the AND with !pd dominates).
// Each thermometer leg adds 0.05 of nominal tail current to a base of 0.85.
`timescale 1ns / 1ps

module ruspeak_ctrl (
    input  logic       pd,
    input  logic [2:0] trim,
    output logic       en,
    output logic [6:0] th
);
  always_comb begin
    en = !pd;
    for (int i = 0; i < 7; i++) begin
      th[i] = !pd && (trim > 3'(i));
    end
  end
endmodule
