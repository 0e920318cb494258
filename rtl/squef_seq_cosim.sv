// SQUEF sequencer for d_cosim

`timescale 1ns / 1ps

// The 39 outputs leave as two ports because the Icarus shim of d_cosim keeps each port in one
// 32-bit word and hangs on a wider one. The upper port is declared first, so the pin order in
// SPICE is the same as for a single vector, from bit 38 down to bit 0.
module squef_seq_cosim #(
  parameter int PGM_CYCLES = 1000
) (
  input  logic [18:0]  inputs,
  output logic [38:32] outputs_upper,
  output logic [31:0]  outputs_lower
);

  logic [38:0] outputs;

  squef_seq #(.PGM_CYCLES(PGM_CYCLES)) sequencer (
    .CLK      (inputs[0]),
    .RSTn     (inputs[1]),
    .RD       (inputs[2]),
    .PGM      (inputs[3]),
    .TM_EN    (inputs[4]),
    .A        (inputs[9:5]),
    .DIN      (inputs[10]),
    .DQ       (inputs[18:11]),
    .RWLEN    (outputs[3:0]),
    .WWLEN    (outputs[7:4]),
    .SLEN     (outputs[15:8]),
    .SLREL    (outputs[23:16]),
    .PGMEN    (outputs[24]),
    .BL_PCG   (outputs[25]),
    .BL_LOADB (outputs[26]),
    .SAEN     (outputs[27]),
    .VSEL     (outputs[28]),
    .CMPEN    (outputs[29]),
    .PD       (outputs[37:30]),
    .BUSY     (outputs[38])
  );

  assign outputs_upper = outputs[38:32];
  assign outputs_lower = outputs[31:0];

endmodule
