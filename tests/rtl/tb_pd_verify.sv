// PD load ahead of a verify

`timescale 1ns / 1ps

module tb_pd_verify #(
  parameter int PGM_CYCLES = 10
);

  `include "harness.svh"

  int loads;

  // Count the sense passes at the read tap
  always @(posedge SAEN)
    if (VSEL === 1'b0) loads++;

  initial begin
    $display("PD ahead of a verify, PGM_CYCLES %0d", PGM_CYCLES);
    reset_sequence();

    $display("program row 2 bit 0, which blows only to 3 kOhm");
    macro.marginal[2] = 8'h01;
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
    check(DQ === 8'h00, $sformatf("the marginal fuse reads 0 at the verify tap (DQ %h)", DQ));
    check(PFB === 1'b0, "PFb fails the marginal fuse");

    $display("verify row 2 again");
    loads = 0;
    read_row(2'd2, 1'b1);
    check(loads == 0, $sformatf("%0d reads ahead of a verify of the row in PD, want 0", loads));
    check(PFB === 1'b0, "PFb still fails");

    $display("verify row 1 after reset");
    macro.fuses[1] = 8'h5a;
    reset_sequence();
    loads = 0;
    read_row(2'd1, 1'b1);
    check(loads == 1, $sformatf("%0d reads ahead of the first verify, want 1", loads));
    check(PD === 8'h5a, $sformatf("PD loaded after reset (PD %h, want 5a)", PD));
    check(PFB === 1'b1, "PFb passes a good row");

    $display("plain read leaves PD alone");
    read_row(2'd2, 1'b0);
    check(DQ === 8'h01 && PD === 8'h5a, $sformatf("DQ %h, PD %h", DQ, PD));

    finish();
  end

endmodule
