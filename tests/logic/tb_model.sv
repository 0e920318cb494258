// Read-path model against known answers

`timescale 1ns / 1ps

module tb_model;

  int passed = 0;
  int failed = 0;

  logic [3:0] RWLEN    = '0;
  logic [3:0] WWLEN    = '0;
  logic [7:0] SLEN     = '0;
  logic [7:0] SLREL    = '0;
  logic       PGMEN    = 1'b0;
  logic       BL_PCG   = 1'b0;
  logic       BL_LOADB = 1'b1;
  logic       SAEN     = 1'b0;
  logic       VSEL     = 1'b0;
  logic       CMPEN    = 1'b0;
  logic [7:0] PD       = '0;
  logic [7:0] DOUT;
  logic       PFB;

  squef_read macro (.*);

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL at %0d ns: %s", $time, what);
    end
  endtask

  function automatic bit near(input real value, input real target, input real tolerance);
    return value > target - tolerance && value < target + tolerance;
  endfunction

  // Sense one row with the loads on, and return 10 ns after SAEN
  task automatic sense(input logic [3:0] rows, input logic verify);
    RWLEN    = rows;
    VSEL     = verify;
    BL_PCG   = 1'b1;
    #10 BL_PCG = 1'b0;
    BL_LOADB = 1'b0;
    #10 SAEN = 1'b1;
    #10 BL_LOADB = 1'b1;
    SAEN     = 1'b0;
    RWLEN    = '0;
    VSEL     = 1'b0;
  endtask

  // Hold a program pulse on the given lines for a time
  task automatic pulse(input logic [3:0] rows, input logic [7:0] columns, input real length_ns);
    WWLEN = rows;
    SLREL = ~columns;
    #10 SLEN = columns;
    PGMEN = 1'b1;
    #(length_ns) SLEN = '0;
    PGMEN = 1'b0;
    #10 WWLEN = '0;
    SLREL = '0;
    #10;
  endtask

  // Compare after a sense, sampled just before and just after T_COMPARE_NS
  task automatic compare(input logic [7:0] data, input logic expected);
    PD = data;
    CMPEN = 1'b1;
    #1.9 check(PFB !== expected, $sformatf("PFb not yet %b 1.9 ns after CMPEN", expected));
    #0.2 check(PFB === expected, $sformatf("PFb %b against PD %h, want %b", PFB, data, expected));
    #8 CMPEN = 1'b0;
    #10;
  endtask

  initial begin
    $display("Read-path model");

    // Thresholds at the default parameters: 8 kOhm x 2/10 and 8 kOhm x 5/7, less 100 Ohm of read path
    $display("thresholds");
    check(near(macro.read_threshold_ohm(), 1500.0, 0.01),
          $sformatf("read threshold %f Ohm, want 1500", macro.read_threshold_ohm()));
    check(near(macro.verify_threshold_ohm(), 5614.2857, 0.01),
          $sformatf("verify threshold %f Ohm, want 5614.29", macro.verify_threshold_ohm()));
    check(near(macro.bit_line_v(1500.0), 0.55, 1e-9), $sformatf("BL %f V at the read threshold, want 0.55", macro.bit_line_v(1500.0)));

    // Row 1 holds each threshold 1% either side, and the specification's states
    macro.set_fuse(1, 0, 1485.0);
    macro.set_fuse(1, 1, 1515.0);
    macro.set_fuse(1, 2, 100.0);
    macro.set_fuse(1, 3, 5000.0);
    macro.set_fuse(1, 4, 5558.0);
    macro.set_fuse(1, 5, 5671.0);
    macro.set_fuse(1, 6, 9000.0);
    macro.set_fuse(1, 7, 3000.0);

    $display("read at the read tap");
    RWLEN    = 4'b0010;
    BL_LOADB = 1'b0;
    #10 SAEN = 1'b1;
    #4.9 check($isunknown(DOUT), $sformatf("DOUT still the power-up X 4.9 ns after SAEN (DOUT %b)", DOUT));
    #0.2 check(DOUT === 8'hfa, $sformatf("row 1 reads fa 5.1 ns after SAEN (DOUT %h)", DOUT));
    #5 SAEN = 1'b0;
    BL_LOADB = 1'b1;
    RWLEN = '0;
    #10;
    compare(8'hfa, 1'b1);
    compare(8'hfb, 1'b0);

    $display("read at the verify tap");
    sense(4'b0010, 1'b1);
    check(DOUT === 8'h60, $sformatf("row 1 reads 60 at the verify tap (DOUT %h)", DOUT));
    compare(8'h60, 1'b1);

    $display("compare while the latch resolves");
    RWLEN    = 4'b0010;
    BL_LOADB = 1'b0;
    #10 SAEN = 1'b1;
    #1 CMPEN = 1'b1;
    #1.9 check(PFB !== 1'bx, "PFb not yet X");
    #0.2 check(PFB === 1'bx, "PFb X for a compare inside T_SENSE_NS");
    SAEN     = 1'b0;
    BL_LOADB = 1'b1;
    RWLEN    = '0;
    CMPEN    = 1'b0;
    #20;

    $display("illegal senses");
    sense(4'b0010, 1'b0);
    check(DOUT === 8'hfa, "a good read before them");
    sense(4'b0110, 1'b0);
    check(DOUT === 8'hxx, $sformatf("two RWL give X (DOUT %b)", DOUT));
    sense(4'b0010, 1'b0);
    RWLEN = 4'b0010;
    #10 SAEN = 1'b1;
    #10 SAEN = 1'b0;
    RWLEN = '0;
    check(DOUT === 8'hxx, $sformatf("SAEN without the loads gives X (DOUT %b)", DOUT));
    sense(4'b0000, 1'b0);
    check(DOUT === 8'hxx, $sformatf("SAEN without RWL gives X (DOUT %b)", DOUT));
    SLREL = 8'h10;
    sense(4'b0010, 1'b0);
    SLREL = '0;
    check(DOUT === 8'b111x1010, $sformatf("a released SL gives X in its column only (DOUT %b)", DOUT));
    WWLEN = 4'b0001;
    sense(4'b0010, 1'b0);
    WWLEN = '0;
    check(DOUT === 8'hxx, $sformatf("SAEN with a WWL on gives X (DOUT %b)", DOUT));

    $display("program pulses");
    sense(4'b1000, 1'b0);
    check(DOUT === 8'h00, $sformatf("row 3 intact (DOUT %h)", DOUT));
    pulse(4'b1000, 8'h40, 99.0);
    sense(4'b1000, 1'b1);
    check(DOUT === 8'h00, $sformatf("99 ns blows nothing (DOUT %h)", DOUT));
    pulse(4'b1000, 8'h40, 101.0);
    check(macro.fuse_ohm[3][6] == 10000.0, $sformatf("r3c6 at %f Ohm after 101 ns, want 10000", macro.fuse_ohm[3][6]));
    sense(4'b1000, 1'b1);
    check(DOUT === 8'h40, $sformatf("r3c6 passes the verify tap (DOUT %h)", DOUT));
    macro.set_programmed(3, 1, 3000.0);
    pulse(4'b1000, 8'h02, 150.0);
    sense(4'b1000, 1'b0);
    check(DOUT === 8'h42, $sformatf("a 3 kOhm blow reads 1 at the read tap (DOUT %h)", DOUT));
    sense(4'b1000, 1'b1);
    check(DOUT === 8'h40, $sformatf("and 0 at the verify tap (DOUT %h)", DOUT));

    $display("illegal pulses");
    sense(4'b0001, 1'b0);
    check(DOUT === 8'h00, "a good read before them");
    WWLEN = 4'b0001;
    SLREL = 8'hfc;
    #10 SLEN = 8'h03;
    PGMEN = 1'b1;
    #1 check(DOUT === 8'hxx && PFB === 1'bx, $sformatf("two SL under a WWL give X at once (DOUT %b)", DOUT));
    #149 SLEN = '0;
    PGMEN = 1'b0;
    #10 WWLEN = '0;
    SLREL = '0;
    #10 sense(4'b0001, 1'b0);
    check(DOUT === 8'b000000xx,
          $sformatf("the two fuses of that pulse read X (DOUT %b)", DOUT));
    macro.set_fuse(0, 0, 100.0);
    macro.set_fuse(0, 1, 100.0);
    sense(4'b0001, 1'b0);
    check(DOUT === 8'h00, $sformatf("set_fuse clears the unknown state (DOUT %b)", DOUT));
    RWLEN    = 4'b0100;
    BL_LOADB = 1'b0;
    WWLEN    = 4'b0100;
    SLREL    = 8'hfe;
    #10 SLEN = 8'h01;
    PGMEN    = 1'b1;
    #1 check(DOUT === 8'hxx, $sformatf("a pulse while reading gives X (DOUT %b)", DOUT));
    #30 SLEN = '0;
    PGMEN    = 1'b0;
    #10 WWLEN = '0;
    SLREL    = '0;
    RWLEN    = '0;
    BL_LOADB = 1'b1;
    #10 sense(4'b0100, 1'b0);
    check(DOUT === 8'h00, $sformatf("a 30 ns pulse leaves its fuse known and intact (DOUT %b)", DOUT));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
