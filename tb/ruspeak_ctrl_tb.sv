// Self-checking bench of ruspeak_ctrl, run on the RTL and on the gate netlist (same module name).
//
// Applies all 16 combinations of pd and trim, a reset test with trim X or Z while pd = 1, and
// pd toggles, and compares en and th with a table written out here (not with the RTL's formula).
// Counts:
//   failures : outputs known but not equal to the expected value
//   unknowns : any output X or Z while pd = 1 (whatever trim is), or at any defined input
// Details of each miss go to stderr; stdout carries exactly the two result lines.
`timescale 1ns / 1ps

module ruspeak_ctrl_tb;
  logic       pd;
  logic [2:0] trim;
  wire        en;
  wire  [6:0] th;

  ruspeak_ctrl dut (.pd(pd), .trim(trim), .en(en), .th(th));

  // expected thermometer code for each trim code, pd = 0, written out as a table
  function automatic logic [6:0] thermo(input int code);
    case (code)
      0: return 7'b0000000;
      1: return 7'b0000001;
      2: return 7'b0000011;
      3: return 7'b0000111;
      4: return 7'b0001111;
      5: return 7'b0011111;
      6: return 7'b0111111;
      7: return 7'b1111111;
      default: return 7'bxxxxxxx;
    endcase
  endfunction

  localparam int STDERR = 32'h8000_0002;

  int failures = 0;
  int unknowns = 0;
  int checks   = 0;

  // settle, then compare; exp_th/exp_en are known values
  task automatic check(input string what, input logic exp_en, input logic [6:0] exp_th);
    #5;
    checks++;
    if ((^{en, th}) === 1'bx) begin  // any X or Z bit makes the XOR X
      unknowns++;
      $fdisplay(STDERR, "ctrl_tb: %s pd=%b trim=%b: unknown output en=%b th=%b", what, pd, trim,
                en, th);
    end else if (en !== exp_en || th !== exp_th) begin
      failures++;
      $fdisplay(STDERR, "ctrl_tb: %s pd=%b trim=%b: en=%b th=%b, expected en=%b th=%b", what, pd,
                trim, en, th, exp_en, exp_th);
    end
  endtask

  // patterns of trim with X or Z bits for the reset test
  logic [2:0] undef[10];
  initial begin
    undef[0] = 3'bxxx; undef[1] = 3'bzzz; undef[2] = 3'bx00; undef[3] = 3'b0x1; undef[4] = 3'b11x;
    undef[5] = 3'bz11; undef[6] = 3'b1z0; undef[7] = 3'b00z; undef[8] = 3'bxz1; undef[9] = 3'bzx0;
  end

  initial begin
    // reset test from time 0: pd high, trim never driven yet (X)
    pd = 1'b1;
    trim = 3'bxxx;
    check("power-up", 1'b0, 7'b0);

    // reset test: every undefined trim pattern while pd = 1
    for (int k = 0; k < 10; k++) begin
      trim = undef[k];
      check("reset", 1'b0, 7'b0);
    end

    // all 16 defined combinations
    for (int p = 1; p >= 0; p--) begin
      for (int c = 0; c < 8; c++) begin
        pd   = p[0];
        trim = c[2:0];
        check("table", !p[0], p[0] ? 7'b0 : thermo(c));
      end
    end

    // pd toggles at each code: outputs return to 0 and back
    for (int c = 7; c >= 0; c--) begin
      trim = c[2:0];
      pd   = 1'b0;
      check("release", 1'b1, thermo(c));
      pd = 1'b1;
      check("assert", 1'b0, 7'b0);
    end

    // trim going undefined after the release, then pd asserted again
    pd   = 1'b0;
    trim = 3'b011;
    check("release", 1'b1, thermo(3));
    pd   = 1'b1;
    trim = 3'bzzz;
    check("reset after run", 1'b0, 7'b0);

    $fdisplay(STDERR, "ctrl_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end
endmodule
