// SQUEF macro stand-in

`timescale 1ns / 1ps

module squef_macro_stub (
  input  logic [3:0] RWLEN,
  input  logic [3:0] WWLEN,
  input  logic [7:0] SLEN,
  input  logic       PGMEN,
  input  logic       BL_LOADB,
  input  logic       SAEN,
  input  logic       VSEL,
  input  logic       CMPEN,
  input  logic [7:0] PD,
  output logic [7:0] DQ,
  output logic       PFB
);

  // A blown fuse reads 1. A stuck fuse never blows, and a marginal fuse blows only far enough to read 1
  // at the read tap and 0 at the verify tap, to give verifies that must fail.
  logic [7:0] fuses [4];
  logic [7:0] stuck [4];
  logic [7:0] marginal [4];
  int         heat  [4][8];

  initial begin
    for (int row = 0; row < 4; row++) begin
      fuses[row] = '0;
      stuck[row] = '0;
      marginal[row]  = '0;
      for (int column = 0; column < 8; column++)
        heat[row][column] = 0;
    end
    DQ  = '0;
    PFB = 1'b0;
  end

  // Sense the selected row
  // DQ goes unknown unless exactly one RWL is on and the loads are connected when SAEN fires.
  always @(posedge SAEN)
    #5 begin
      case (RWLEN)
        4'b0001: DQ = fuses[0] & ~(marginal[0] & {8{VSEL}});
        4'b0010: DQ = fuses[1] & ~(marginal[1] & {8{VSEL}});
        4'b0100: DQ = fuses[2] & ~(marginal[2] & {8{VSEL}});
        4'b1000: DQ = fuses[3] & ~(marginal[3] & {8{VSEL}});
        default: DQ = 'x;
      endcase
      if (BL_LOADB !== 1'b0 || VSEL === 1'bx)
        DQ = 'x;
    end

  // Compare while CMPEN is high
  always @(posedge CMPEN)
    #2 PFB = PD === DQ;

  // Blow a fuse after 100 ns of program current
  always begin
    #1;
    for (int row = 0; row < 4; row++)
      for (int column = 0; column < 8; column++)
        if (WWLEN[row] === 1'b1 && SLEN[column] === 1'b1 && PGMEN === 1'b1) begin
          heat[row][column]++;
          if (heat[row][column] >= 100 && !stuck[row][column])
            fuses[row][column] = 1'b1;
        end else begin
          heat[row][column] = 0;
        end
  end

endmodule
