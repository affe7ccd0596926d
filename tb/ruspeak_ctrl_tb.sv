// =============================================================================
// ruspeak_ctrl_tb.sv  self-checking bench of the trim decoder
// =============================================================================
// Run on the RTL and on the gate netlist (same module name). Each miss goes to stderr;
// stdout carries exactly the two lines "failures = N" and "unknowns = N".
`timescale 1ns / 1ps

module ruspeak_ctrl_tb;
  logic       pd;
  logic [2:0] trim;
  wire        en;
  wire  [2:0] th;

  ruspeak_ctrl dut (.pd(pd), .trim(trim), .en(en), .th(th));

  // expected legs with pd = 0, written out rather than taken from the RTL's formula
  function automatic logic [2:0] legs(input int code);
    case (code)
      0: return 3'b000;
      1: return 3'b001;
      2: return 3'b011;
      3: return 3'b111;
      4: return 3'b111;
      5: return 3'b111;
      6: return 3'b111;
      7: return 3'b111;
      default: return 3'bxxx;
    endcase
  endfunction

  localparam int STDERR = 32'h8000_0002;

  int failures = 0;
  int unknowns = 0;
  int checks   = 0;

  // settle and compare
  // A known output that differs counts as a failure, any X or Z output as an unknown.
  task automatic check(input string what, input logic exp_en, input logic [2:0] exp_th);
    #5;
    checks++;
    if ((^{en, th}) === 1'bx) begin
      unknowns++;
      $fdisplay(STDERR, "ctrl_tb: %s pd=%b trim=%b: unknown output en=%b th=%b", what, pd, trim,
                en, th);
    end else if (en !== exp_en || th !== exp_th) begin
      failures++;
      $fdisplay(STDERR, "ctrl_tb: %s pd=%b trim=%b: en=%b th=%b, expected en=%b th=%b", what, pd,
                trim, en, th, exp_en, exp_th);
    end
  endtask

  // undefined trim patterns
  logic [2:0] undef[10];
  initial begin
    undef[0] = 3'bxxx; undef[1] = 3'bzzz; undef[2] = 3'bx00; undef[3] = 3'b0x1; undef[4] = 3'b11x;
    undef[5] = 3'bz11; undef[6] = 3'b1z0; undef[7] = 3'b00z; undef[8] = 3'bxz1; undef[9] = 3'bzx0;
  end

  initial begin
    // reset from time 0, trim never driven
    pd = 1'b1;
    trim = 3'bxxx;
    check("power-up", 1'b0, 3'b000);

    // reset with every undefined trim
    for (int k = 0; k < 10; k++) begin
      trim = undef[k];
      check("reset", 1'b0, 3'b000);
    end

    // every code, pd both ways
    for (int p = 1; p >= 0; p--) begin
      for (int c = 0; c < 8; c++) begin
        pd   = p[0];
        trim = c[2:0];
        check("table", !p[0], p[0] ? 3'b000 : legs(c));
      end
    end

    // pd released and asserted at every code
    for (int c = 7; c >= 0; c--) begin
      trim = c[2:0];
      pd   = 1'b0;
      check("release", 1'b1, legs(c));
      pd = 1'b1;
      check("assert", 1'b0, 3'b000);
    end

    // trim undefined after a release, then pd asserted
    pd   = 1'b0;
    trim = 3'b011;
    check("release", 1'b1, legs(3));
    pd   = 1'b1;
    trim = 3'bzzz;
    check("reset after run", 1'b0, 3'b000);

    $fdisplay(STDERR, "ctrl_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end
endmodule
