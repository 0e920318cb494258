// Read-path model thresholds

`timescale 1ns / 1ps

module read_thresholds #(
  parameter real VDD_V            = 3.3,
  parameter real R_LOAD_OHM       = 8000.0,
  parameter real R_PATH_OHM       = 100.0,
  parameter real READ_TAP_RATIO   = 2.0 / 12.0,
  parameter real VERIFY_TAP_RATIO = 5.0 / 12.0,
  parameter real OFFSET_V         = 0.0,
  parameter real T_SENSE_NS       = 5.0
);

  logic [3:0] rwlen    = '0;
  logic       bl_pcg   = 1'b0;
  logic       bl_loadb = 1'b1;
  logic       saen     = 1'b0;
  logic       vsel     = 1'b0;
  logic [7:0] dout;
  logic       pfb;
  real        read_ohm;
  real        verify_ohm;

  squef_read #(
    .VDD_V(VDD_V), .R_LOAD_OHM(R_LOAD_OHM), .R_PATH_OHM(R_PATH_OHM),
    .READ_TAP_RATIO(READ_TAP_RATIO), .VERIFY_TAP_RATIO(VERIFY_TAP_RATIO),
    .OFFSET_V(OFFSET_V), .T_SENSE_NS(T_SENSE_NS)
  ) read_path (
    .RWLEN(rwlen), .WWLEN(4'b0), .SLEN(8'b0), .SLREL(8'b0), .PGMEN(1'b0),
    .BL_PCG(bl_pcg), .BL_LOADB(bl_loadb), .SAEN(saen), .VSEL(vsel), .CMPEN(1'b0), .PD(8'b0),
    .DOUT(dout), .PFB(pfb)
  );

  // Read row 0 once, in the sequencer's phases
  task automatic sense(input logic verify);
    vsel     = verify;
    rwlen    = 4'b0001;
    bl_pcg   = 1'b1;
    #10 bl_pcg = 1'b0;
    bl_loadb = 1'b0;
    #10 saen = 1'b1;
    #10 bl_loadb = 1'b1;
    #10 saen = 1'b0;
    rwlen    = '0;
    #(T_SENSE_NS + 10.0);
  endtask

  // Place one column just below and one just above a threshold
  task automatic straddle(input real ohms);
    read_path.set_fuse(0, 0, 0.999 * ohms);
    read_path.set_fuse(0, 1, 1.001 * ohms);
  endtask

  initial begin
    read_ohm   = read_path.read_threshold_ohm();
    verify_ohm = read_path.verify_threshold_ohm();
    $display("model_read_ohm = %.3f", read_ohm);
    $display("model_verify_ohm = %.3f", verify_ohm);

    // Check that reads through the ports flip there
    straddle(read_ohm);
    sense(1'b0);
    $display("read_below_bit = %b", dout[0]);
    $display("read_above_bit = %b", dout[1]);
    straddle(verify_ohm);
    sense(1'b1);
    $display("verify_below_bit = %b", dout[0]);
    $display("verify_above_bit = %b", dout[1]);
    $finish;
  end

endmodule
