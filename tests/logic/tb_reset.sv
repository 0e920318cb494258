// Sequencer reset

`timescale 1ns / 1ps

module tb_reset #(
  parameter int PGM_CYCLES = 10
);

  `include "harness.svh"

  localparam logic [38:0] IDLE_OUTPUTS = 39'd1 << 26;

  logic [38:0] unknown;
  string       states [9] = '{"IDLE", "PRECHARGE", "DEVELOP", "SENSE", "FINISH", "WORDLINE", "PULSE",
                              "RELEASE", "SETTLE"};

  // Check every output bit against its reset level
  task automatic check_outputs(input string when);
    for (int bit_index = 0; bit_index < 39; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown[bit_index] = 1'b1;
    check(outputs === IDLE_OUTPUTS, $sformatf("outputs off %s (%b)", when, outputs));
  endtask

  // Start the command that passes through a state
  task automatic start_for(input string state);
    if (state == "PRECHARGE" || state == "SENSE" || state == "FINISH")
      command(1'b1, 1'b0, 1'b0, 5'b01000, 1'b0);
    else if (state == "DEVELOP")
      command(1'b1, 1'b0, 1'b1, 5'b01000, 1'b0);
    else if (state != "IDLE")
      command(1'b0, 1'b1, 1'b0, 5'b11101, 1'b1);
  endtask

  // Wait for a state, at most a set number of clocks
  task automatic reach(input string state);
    int clocks = 0;
    while (dut.state.name() != state && clocks < PGM_CYCLES + release_clocks + 20) begin
      @(posedge CLK);
      #1;
      clocks++;
    end
    check(dut.state.name() == state, $sformatf("sequencer reaches %s (in %s)", state, dut.state.name()));
  endtask

  // Assert RSTn part way into a state, then check the outputs and one read after release
  task automatic reset_in(input string state, input real offset_ns);
    $display("assert RSTn %0.0f ns into %s", offset_ns, state);
    store_row(3, 8'h00, R_INTACT_OHM);
    start_for(state);
    reach(state);
    #(offset_ns - 1.0);
    RSTn = 1'b0;
    #1 check_outputs($sformatf("at once in %s", state));
    @(posedge CLK);
    #1 check_outputs($sformatf("in reset from %s", state));
    @(negedge CLK);
    #1 check_outputs($sformatf("in reset from %s, half a clock later", state));
    RSTn = 1'b1;
    repeat (3) @(posedge CLK);
    #1 check_outputs($sformatf("after release from %s", state));

    // A pulse cut within its first clock leaves the fuse intact
    if (state == "PULSE" && offset_ns < 20.0)
      check(macro.fuse_ohm[3][5] == R_INTACT_OHM, "a pulse cut by reset blows nothing");

    store_row(1, 8'h3c, R_READ_ONE_OHM);
    read_row(2'd1, 1'b0);
    check(DOUT === 8'h3c, $sformatf("read after reset from %s gives 3c (DOUT %h)", state, DOUT));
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

    // Reset each state in the first and in the second half of its clock
    for (int index = 0; index < 9; index++) begin
      reset_in(states[index], 5.0);
      reset_in(states[index], 15.0);
    end

    $display("assert RSTn in the loading read of a program");
    store_row(3, 8'h00, R_INTACT_OHM);
    command(1'b0, 1'b1, 1'b0, 5'b11101, 1'b1);
    reach("FINISH");
    #4 RSTn = 1'b0;
    #1 check_outputs("at once");
    #1 RSTn = 1'b1;
    repeat (3) @(posedge CLK);
    #1 check_outputs("after release");
    program_bit(2'd3, 3'd5, 1'b1);
    check(PD === 8'h20, $sformatf("program after reset loads PD again (PD %h, want 20)", PD));

    $display("outputs unknown after reset: %0d", $countones(unknown));
    finish();
  end

endmodule
