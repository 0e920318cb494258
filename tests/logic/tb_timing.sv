// Sequencer read and program timing

`timescale 1ns / 1ps

module tb_timing #(
  parameter int PGM_CYCLES = 10
);

  `include "harness.svh"

  logic [7:0] held_pd;
  int         clocks, pulses, active;
  int         wordline_on, wordline_off, source_on, source_off, busy_off;

  // Step to just after the next rising edge
  task automatic next_edge();
    @(posedge CLK);
    #1;
  endtask

  // Compare the read controls with one step of the sequence
  task automatic expect_read(input string step, input bit pcg, input bit loadb, input bit saen,
                             input logic [3:0] rwlen, input bit vsel, input bit cmpen, input bit busy);
    check({BL_PCG, BL_LOADB, SAEN, RWLEN, VSEL, CMPEN, BUSY} === {pcg, loadb, saen, rwlen, vsel, cmpen, busy},
          $sformatf("%s: PCG %b LOADB %b SAEN %b RWLEN %b VSEL %b CMPEN %b BUSY %b", step,
                    BL_PCG, BL_LOADB, SAEN, RWLEN, VSEL, CMPEN, BUSY));
  endtask

  // Step to just after the next falling edge
  task automatic half_edge();
    @(negedge CLK);
    #1;
  endtask

  // Walk one sense pass, from just after its first edge to just after its last
  // The loads take the half clocks on either side of the SAEN edge, and RWL falls with SAEN. A
  // verify develops for one more clock.
  task automatic sense_steps(input string what, input logic [3:0] line, input bit test_mode);
    expect_read({what, ", first edge"}, 1, 1, 0, line, test_mode, 0, 1);
    half_edge();
    expect_read({what, ", half a clock later"}, 0, 0, 0, line, test_mode, 0, 1);
    next_edge();
    if (test_mode) begin
      expect_read({what, ", develop"}, 0, 0, 0, line, test_mode, 0, 1);
      half_edge();
      expect_read({what, ", develop, half a clock later"}, 0, 0, 0, line, test_mode, 0, 1);
      next_edge();
    end
    expect_read({what, ", SAEN edge"}, 0, 0, 1, line, test_mode, 0, 1);
    half_edge();
    expect_read({what, ", loads off"}, 0, 1, 1, line, test_mode, 0, 1);
    next_edge();
    expect_read({what, ", SAEN falls"}, 0, 1, 0, 4'b0000, test_mode, test_mode, 1);
    half_edge();
    expect_read({what, ", compare"}, 0, 1, 0, 4'b0000, test_mode, test_mode, 1);
    next_edge();
  endtask

  // Walk a read or a verify of a row that PD holds, in four or five clocks
  task automatic read_steps(input logic [1:0] row, input bit test_mode);
    command(1'b1, 1'b0, test_mode, {row, 3'd0}, 1'b0);
    sense_steps(test_mode ? "verify" : "read", 4'b0001 << row, test_mode);
    expect_read("done", 0, 1, 0, 4'b0000, 0, 0, 0);
  endtask

  // Record the program edges of one command, counted in clocks from the capturing edge
  task automatic program_steps(input logic [1:0] row, input logic [2:0] column);
    wordline_on  = -1;
    wordline_off = -1;
    source_on    = -1;
    source_off   = -1;
    busy_off     = -1;
    command(1'b0, 1'b1, 1'b0, {row, column}, 1'b1);
    clocks = 0;
    while (clocks < PGM_CYCLES + release_clocks + 20) begin
      if (wordline_on < 0 && WWLEN === 4'b0001 << row) wordline_on = clocks;
      if (wordline_on >= 0 && wordline_off < 0 && WWLEN === 4'b0000) wordline_off = clocks;
      if (source_on < 0 && SLEN === 8'b1 << column) source_on = clocks;
      if (source_on >= 0 && source_off < 0 && SLEN === 8'b0) source_off = clocks;
      if (wordline_off >= 0 && busy_off < 0 && BUSY === 1'b0) busy_off = clocks;
      if (|WWLEN)
        check(SLREL === ~(8'b1 << column), $sformatf("SLREL %b with WWL on", SLREL));
      next_edge();
      clocks++;
    end
  endtask

  // Count BL_PCG pulses over a number of clocks
  task automatic count_reads(input int span);
    pulses = 0;
    repeat (span) begin
      next_edge();
      if (BL_PCG === 1'b1) pulses++;
    end
  endtask

  initial begin
    $display("Sequencer timing, PGM_CYCLES %0d", PGM_CYCLES);
    store_row(0, 8'h5a, R_READ_ONE_OHM);
    store_row(1, 8'ha5, R_READ_ONE_OHM);
    reset_sequence();

    $display("read in four clocks");
    read_steps(2'd1, 1'b0);
    check(DOUT === 8'ha5, $sformatf("row 1 reads a5 (DOUT %h)", DOUT));

    $display("verify of a row that PD does not hold reads it first");
    store_row(3, 8'h96, R_VERIFY_PASS_OHM);
    command(1'b1, 1'b0, 1'b1, 5'b11000, 1'b0);
    sense_steps("loading read", 4'b1000, 1'b0);
    check(PD === 8'h96, $sformatf("PD loaded from row 3 (PD %h, want 96)", PD));
    sense_steps("verify", 4'b1000, 1'b1);
    expect_read("done", 0, 1, 0, 4'b0000, 0, 0, 0);
    check(PFB === 1'b1 && DOUT === 8'h96, $sformatf("PFb passes on the loaded row (DOUT %h)", DOUT));

    $display("verify of the row that PD holds in five clocks");
    macro.set_fuse(3, 2, R_VERIFY_FAIL_OHM);
    read_steps(2'd3, 1'b1);
    check(PFB === 1'b0 && DOUT === 8'h92, $sformatf("PFb fails with r3c2 at 3 kOhm (DOUT %h)", DOUT));

    $display("reads back to back every four clocks");
    command(1'b1, 1'b0, 1'b0, 5'b00000, 1'b0);
    repeat (2) next_edge();
    command(1'b1, 1'b0, 1'b0, 5'b01000, 1'b0);
    check(BL_PCG === 1'b1 && RWLEN === 4'b0010, "second read starts four clocks after the first");
    check(DOUT === 8'h5a, $sformatf("row 0 reads 5a before the second read (DOUT %h)", DOUT));
    wait_idle(10);
    check(DOUT === 8'ha5, $sformatf("row 1 reads a5 (DOUT %h)", DOUT));

    $display("RD held high starts one read");
    @(posedge CLK);
    #2 RD = 1'b1;
    count_reads(12);
    RD = 1'b0;
    check(pulses == 1, $sformatf("%0d reads from one RD level", pulses));

    $display("RD and PGM together");
    held_pd = PD;
    @(posedge CLK);
    #2;
    RD  = 1'b1;
    PGM = 1'b1;
    DIN = 1'b1;
    A   = 5'b10010;
    active = 0;
    repeat (8) begin
      next_edge();
      if (BUSY !== 1'b0 || BL_PCG !== 1'b0 || |WWLEN) active++;
    end
    RD  = 1'b0;
    PGM = 1'b0;
    check(active == 0 && PD === held_pd, "nothing starts");

    $display("program with a first read of the row");
    store_row(2, 8'h41, R_VERIFY_PASS_OHM);
    program_steps(2'd2, 3'd2);
    check(wordline_on == 3, $sformatf("WWL on %0d clocks after capture, after the read", wordline_on));
    check(source_on == wordline_on + 1, $sformatf("SL on %0d clocks after WWL", source_on - wordline_on));
    check(source_off - source_on == PGM_CYCLES, $sformatf("SL on for %0d clocks", source_off - source_on));
    check(wordline_off == source_off + release_clocks, $sformatf("WWL off %0d clocks after SL", wordline_off - source_off));
    check(PD === 8'h45, $sformatf("PD from the read plus DIN (PD %h, want 45)", PD));
    check(fuses_above(2, R_INTACT_OHM) === 8'h45, $sformatf("r2c2 blown (row 2 %h)", fuses_above(2, R_INTACT_OHM)));

    $display("program a loaded row");
    program_steps(2'd2, 3'd7);
    check(wordline_on == 0, $sformatf("WWL on at the capture edge (%0d)", wordline_on));
    check(source_on == 1, $sformatf("SL on %0d clocks after WWL", source_on - wordline_on));
    check(source_off - source_on == PGM_CYCLES, $sformatf("SL on for %0d clocks", source_off - source_on));
    check(wordline_off == source_off + release_clocks, $sformatf("WWL off %0d clocks after SL", wordline_off - source_off));
    check(PD === 8'hc5, $sformatf("PD takes the new bit (PD %h, want c5)", PD));
    check(busy_off == wordline_off + 8, $sformatf("BUSY off %0d clocks after WWL", busy_off - wordline_off));

    $display("program with DIN 0");
    held_pd = PD;
    command(1'b0, 1'b1, 1'b0, 5'b10011, 1'b0);
    active = 0;
    repeat (PGM_CYCLES + 5) begin
      if (|WWLEN || |SLEN || BUSY !== 1'b0) active++;
      next_edge();
    end
    check(active == 0 && PD === held_pd, "DIN 0 on a loaded row pulses nothing");

    $display("commands while busy");
    command(1'b0, 1'b1, 1'b0, 5'b10100, 1'b1);
    repeat (3) next_edge();
    #1 RD = 1'b1;
    next_edge();
    #1 RD = 1'b0;
    next_edge();
    #1 PGM = 1'b1;
    A = 5'b00001;
    next_edge();
    #1 PGM = 1'b0;
    wait_idle(PGM_CYCLES + release_clocks + 20);
    check(PD === 8'hd5, $sformatf("only the first command acts (PD %h, want d5)", PD));
    count_reads(8);
    check(pulses == 0 && WWLEN === 4'b0, "no command left over");
    command(1'b1, 1'b0, 1'b0, 5'b01000, 1'b0);
    repeat (2) next_edge();
    #1 PGM = 1'b1;
    next_edge();
    #1 PGM = 1'b0;
    wait_idle(10);
    active = 0;
    repeat (PGM_CYCLES + 5) begin
      next_edge();
      if (|WWLEN || BUSY !== 1'b0) active++;
    end
    check(active == 0, "PGM in a read is ignored");

    $display("verify row 2 after the programs");
    read_row(2'd2, 1'b1);
    check(DOUT === 8'hd5 && PFB === 1'b1, $sformatf("PFb passes on d5 (DOUT %h)", DOUT));
    check(fuses_above(2, R_INTACT_OHM) === 8'hd5, $sformatf("only the commanded fuses blown (row 2 %h)",
                                                         fuses_above(2, R_INTACT_OHM)));

    finish();
  end

endmodule
