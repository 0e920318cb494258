// PD load ahead of a verify

`timescale 1ns / 1ps

module tb_pd_verify #(
  parameter int PGM_CYCLES = 10
);

  `include "harness.svh"

  logic [7:0] pattern;
  int         loads;

  // Count the sense passes at the read tap
  always @(posedge SAEN)
    if (VSEL === 1'b0) loads++;

  initial begin
    $display("PD ahead of a verify, PGM_CYCLES %0d", PGM_CYCLES);
    reset_sequence();

    $display("program row 2 bit 0, which blows only to 3 kOhm");
    macro.set_programmed(2, 0, R_VERIFY_FAIL_OHM);
    program_bit(2'd2, 3'd0, 1'b1);
    check(PD === 8'h01, $sformatf("PD holds row 2 (PD %h, want 01)", PD));

    $display("DIN 0 command to row 3");
    program_bit(2'd3, 3'd0, 1'b0);
    check(PD === 8'h00, $sformatf("PD reloaded from row 3 (PD %h, want 00)", PD));

    $display("verify row 2");
    loads = 0;
    read_row(2'd2, 1'b1);
    check(loads == 1, $sformatf("%0d reads at the read tap ahead of the verify, want 1", loads));
    check(PD === 8'h01, $sformatf("PD holds row 2's read (PD %h, want 01)", PD));
    check(DOUT === 8'h00, $sformatf("the 3 kOhm fuse reads 0 at the verify tap (DOUT %h)", DOUT));
    check(PFB === 1'b0, "PFb fails the 3 kOhm fuse");

    $display("verify row 2 again");
    loads = 0;
    read_row(2'd2, 1'b1);
    check(loads == 0, $sformatf("%0d reads ahead of a verify of the row in PD, want 0", loads));
    check(PFB === 1'b0, "PFb still fails");

    // Row 0 is the row that PD names after reset, so only the load flag makes it read
    for (int row = 0; row < 4; row++) begin
      pattern = 8'h5a ^ 8'(row);
      $display("verify row %0d after reset", row);
      store_row(row, pattern, R_VERIFY_PASS_OHM);
      reset_sequence();
      loads = 0;
      read_row(row[1:0], 1'b1);
      check(loads == 1, $sformatf("%0d reads ahead of the first verify, want 1", loads));
      check(PD === pattern, $sformatf("PD loaded after reset (PD %h, want %h)", PD, pattern));
      check(PFB === 1'b1 && DOUT === pattern, $sformatf("PFb passes a good row (DOUT %h)", DOUT));
    end

    $display("plain read leaves PD alone");
    store_row(2, 8'h01, R_VERIFY_FAIL_OHM);
    read_row(2'd2, 1'b0);
    check(DOUT === 8'h01 && PD === 8'h59, $sformatf("DOUT %h, PD %h", DOUT, PD));

    finish();
  end

endmodule
