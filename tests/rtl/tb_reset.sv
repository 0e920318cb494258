// Sequencer reset

`timescale 1ns / 1ps

module tb_reset #(
  parameter int PGM_CYCLES = 10
);

  `include "harness.svh"

  logic [38:0] outputs, idle, unknown;

  assign outputs = {BUSY, PD, CMPEN, VSEL, SAEN, BL_LOADB, BL_PCG, PGMEN, SLREL, SLEN, WWLEN, RWLEN};
  assign idle    = 39'd1 << 26;

  // Check every output bit against its reset level
  task automatic check_outputs(input string when);
    for (int bit_index = 0; bit_index < 39; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown[bit_index] = 1'b1;
    check(outputs === idle, $sformatf("outputs off %s (%b)", when, outputs));
  endtask

  initial begin
    unknown = '0;
    $display("Sequencer reset, PGM_CYCLES %0d", PGM_CYCLES);

    $display("assert RSTn before the first clock");
    #3 RSTn = 1'b0;
    #1 check_outputs("without a clock edge");
    repeat (3) begin
      @(posedge CLK);
      #1 check_outputs("in reset");
    end

    $display("release RSTn");
    #1 RSTn = 1'b1;
    repeat (5) begin
      @(posedge CLK);
      #1 check_outputs("after release");
      @(negedge CLK);
      #1 check_outputs("after release");
    end

    $display("assert RSTn in a program pulse");
    macro.fuses[0] = 8'h00;
    command(1'b0, 1'b1, 1'b0, 5'd3, 1'b1);
    repeat (7) @(posedge CLK);
    #5;
    check(PGMEN === 1'b1 && SLEN === 8'h08, "program pulse running");
    RSTn = 1'b0;
    #1 check_outputs("at once");
    @(posedge CLK);
    #1 check_outputs("in reset");
    #1 RSTn = 1'b1;
    repeat (3) @(posedge CLK);
    #1 check_outputs("after release");

    $display("assert RSTn in a verify");
    command(1'b1, 1'b0, 1'b1, 5'd0, 1'b0);
    repeat (3) @(posedge CLK);
    @(negedge CLK);
    #1;
    check(BL_LOADB === 1'b0 && VSEL === 1'b1, "verify running after its loading read");
    RSTn = 1'b0;
    #1 check_outputs("at once");
    #1 RSTn = 1'b1;
    repeat (3) @(posedge CLK);
    #1 check_outputs("after release");

    $display("reset_unknown = %0d", $countones(unknown));
    finish();
  end

endmodule
