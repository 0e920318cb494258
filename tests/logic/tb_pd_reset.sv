// PD load across a reset

`timescale 1ns / 1ps

module tb_pd_reset #(
  parameter int PGM_CYCLES = 10
);

  `include "harness.svh"

  initial begin
    $display("PD across a reset, PGM_CYCLES %0d", PGM_CYCLES);

    // Blow bits 0 and 1 of row 2 in an earlier session
    store_row(2, 8'h03, R_VERIFY_PASS_OHM);
    reset_sequence();
    check(PD === 8'h00, "PD clear after reset");

    $display("program row 2 bit 5 after reset");
    program_bit(2'd2, 3'd5, 1'b1);
    check(PD === 8'h23, $sformatf("PD holds the row read before programming (PD %h, want 23)", PD));
    check(fuses_above(2, R_INTACT_OHM) === 8'h23, $sformatf("bit 5 blown (row 2 %h)", fuses_above(2, R_INTACT_OHM)));

    $display("verify row 2");
    read_row(2'd2, 1'b1);
    check(DOUT === PD, $sformatf("verify read matches PD (DOUT %h, PD %h)", DOUT, PD));
    check(PFB === 1'b1, "PFb passes");

    $display("reset, then program row 2 bit 6");
    reset_sequence();
    check(PD === 8'h00, "PD clear after the second reset");
    program_bit(2'd2, 3'd6, 1'b1);
    check(PD === 8'h63, $sformatf("PD keeps the bits of both sessions (PD %h, want 63)", PD));
    read_row(2'd2, 1'b1);
    check(PFB === 1'b1 && DOUT === 8'h63, $sformatf("PFb passes on 63 (DOUT %h)", DOUT));

    $display("program row 2 bit 7, which does not blow");
    macro.set_programmed(2, 7, R_INTACT_OHM);
    program_bit(2'd2, 3'd7, 1'b1);
    check(PD === 8'he3, $sformatf("PD takes bit 7 without a new read (PD %h, want e3)", PD));
    read_row(2'd2, 1'b1);
    check(PFB === 1'b0 && DOUT === 8'h63, $sformatf("PFb fails on a bit that did not blow (DOUT %h)", DOUT));

    $display("program row 1 bit 0 with DIN 0");
    store_row(1, 8'h80, R_VERIFY_PASS_OHM);
    program_bit(2'd1, 3'd0, 1'b0);
    check(PD === 8'h80, $sformatf("PD reloaded from row 1 (PD %h, want 80)", PD));
    check(fuses_above(1, R_INTACT_OHM) === 8'h80, "DIN 0 blows nothing");
    read_row(2'd1, 1'b1);
    check(PFB === 1'b1, "PFb passes on row 1");

    // Row 0 is the row that PD names after reset, so only the load flag makes it read
    for (int row = 0; row < 4; row++) begin
      $display("program row %0d bit 2 after reset, with bits 3 and 4 blown before", row);
      store_row(row, 8'h18, R_VERIFY_PASS_OHM);
      reset_sequence();
      program_bit(row[1:0], 3'd2, 1'b1);
      check(PD === 8'h1c, $sformatf("PD loaded from row %0d before the pulse (PD %h, want 1c)", row, PD));
      read_row(row[1:0], 1'b1);
      check(PFB === 1'b1 && DOUT === 8'h1c, $sformatf("PFb passes on row %0d (DOUT %h)", row, DOUT));
    end

    finish();
  end

endmodule
