// SQUEF read-path model

`timescale 1ns / 1ps

module squef_read #(
  parameter real VDD_V            = 3.3,
  parameter real R_LOAD_OHM       = 8000.0,
  parameter real R_PATH_OHM       = 100.0,
  parameter real READ_TAP_RATIO   = 2.0 / 12.0,
  parameter real VERIFY_TAP_RATIO = 5.0 / 12.0,
  parameter real OFFSET_V         = 0.0,
  parameter real T_SENSE_NS       = 5.0,
  parameter real T_COMPARE_NS     = 2.0,
  parameter real R_BLOWN_OHM      = 10000.0,
  parameter real T_BLOW_NS        = 100.0
) (
  input  logic [3:0] RWLEN,
  input  logic [3:0] WWLEN,
  input  logic [7:0] SLEN,
  input  logic [7:0] SLREL,
  input  logic       PGMEN,
  input  logic       BL_PCG,
  input  logic       BL_LOADB,
  input  logic       SAEN,
  input  logic       VSEL,
  input  logic       CMPEN,
  input  logic [7:0] PD,
  output logic [7:0] DOUT,
  output logic       PFB
);

  localparam int  ROWS         = 4;
  localparam int  COLUMNS      = 8;
  localparam real R_INTACT_OHM = 100.0;

  // Fuse states
  // A fuse whose program pulse saw unknown or illegal controls has no known resistance, and every
  // later read of it gives X.
  real  fuse_ohm       [ROWS][COLUMNS];
  real  programmed_ohm [ROWS][COLUMNS];
  logic fuse_unknown   [ROWS][COLUMNS];

  logic [7:0] q;
  logic [7:0] decision;
  real        sense_start;

  // Bit line and reference
  function automatic real bit_line_v(input real fuse_resistance);
    return VDD_V * (fuse_resistance + R_PATH_OHM) / (R_LOAD_OHM + fuse_resistance + R_PATH_OHM);
  endfunction

  function automatic real vref_v(input logic verify);
    return VDD_V * (verify ? VERIFY_TAP_RATIO : READ_TAP_RATIO);
  endfunction

  // Fuse resistance at which the decision flips
  function automatic real threshold_ohm(input real tap_ratio);
    real ratio;
    ratio = tap_ratio + OFFSET_V / VDD_V;
    return R_LOAD_OHM * ratio / (1.0 - ratio) - R_PATH_OHM;
  endfunction

  function automatic real read_threshold_ohm();
    return threshold_ohm(READ_TAP_RATIO);
  endfunction

  function automatic real verify_threshold_ohm();
    return threshold_ohm(VERIFY_TAP_RATIO);
  endfunction

  // Set a fuse's present state
  task automatic set_fuse(input int row, input int column, input real ohms);
    fuse_ohm[row][column]     = ohms;
    fuse_unknown[row][column] = 1'b0;
  endtask

  // Set the state that a program pulse leaves
  // A fuse that blows only part of the way, or not at all, is given its own value here.
  task automatic set_programmed(input int row, input int column, input real ohms);
    programmed_ohm[row][column] = ohms;
  endtask

  // Start with every fuse intact
  initial begin
    for (int row = 0; row < ROWS; row++)
      for (int column = 0; column < COLUMNS; column++) begin
        fuse_ohm[row][column]       = R_INTACT_OHM;
        programmed_ohm[row][column] = R_BLOWN_OHM;
        fuse_unknown[row][column]   = 1'b0;
      end
    sense_start = -1.0e9;
  end

  // Classify the controls
  // These read the ports directly, not through nets of their own, so that a block woken by one
  // control never sees another control's old value in the same time step.
  function automatic logic reading();
    return RWLEN !== '0 || BL_LOADB !== 1'b1 || SAEN !== 1'b0;
  endfunction

  function automatic logic pulse_on();
    return PGMEN !== 1'b0 && WWLEN !== '0 && SLEN !== '0;
  endfunction

  function automatic logic pulse_legal();
    return PGMEN === 1'b1 && !$isunknown(WWLEN) && !$isunknown(SLEN) && $onehot(WWLEN) && $onehot(SLEN) && !reading();
  endfunction

  // Sense at the SAEN edge
  // The flip-flop isolates both inputs as SAEN rises, so later changes of the loads or RWL do not
  // reach the decision.
  always @(posedge SAEN) begin
    int row;

    row = -1;
    if (!$isunknown(RWLEN) && $onehot(RWLEN))
      for (int index = 0; index < ROWS; index++)
        if (RWLEN[index]) row = index;

    for (int column = 0; column < COLUMNS; column++)
      if (row < 0 || SAEN !== 1'b1 || BL_LOADB !== 1'b0 || BL_PCG !== 1'b0 || $isunknown(VSEL)
          || WWLEN !== '0 || PGMEN !== 1'b0 || SLEN[column] !== 1'b0 || SLREL[column] !== 1'b0
          || fuse_unknown[row][column])
        decision[column] = 1'bx;
      else
        decision[column] = bit_line_v(fuse_ohm[row][column]) > vref_v(VSEL) + OFFSET_V;

    sense_start = $realtime;
    q <= #(T_SENSE_NS) decision;
  end

  assign DOUT = q;

  // Compare Q with PD
  // A compare that starts while the latch is still resolving has no defined result.
  always @(posedge CMPEN)
    if (CMPEN !== 1'b1 || $realtime < sense_start + T_SENSE_NS || $isunknown(q) || $isunknown(PD))
      PFB <= #(T_COMPARE_NS) 1'bx;
    else
      PFB <= #(T_COMPARE_NS) q === PD;

  // Spoil the outputs on a pulse that is not one fuse alone
  always @(PGMEN, WWLEN, SLEN, RWLEN, BL_LOADB, SAEN)
    if (pulse_on() && !pulse_legal()) begin
      q   = 'x;
      PFB = 1'bx;
    end

  // Blow each fuse after T_BLOW_NS of program current
  for (genvar row = 0; row < ROWS; row++) begin : rows
    for (genvar column = 0; column < COLUMNS; column++) begin : columns
      logic heat;
      logic clean;
      real  since;
      real  due;

      initial since = -1.0;

      // Track the present pulse
      // A copy of its start time arrives T_BLOW_NS later, and blows the fuse if the same pulse
      // is still on.
      always @(PGMEN, WWLEN, SLEN, RWLEN, BL_LOADB, SAEN) begin
        heat = PGMEN & WWLEN[row] & SLEN[column];
        if (heat === 1'b0) begin
          since = -1.0;
        end else begin
          if (since < 0.0) begin
            since = $realtime;
            clean = 1'b1;
            due <= #(T_BLOW_NS) since;
          end
          if (heat !== 1'b1 || !pulse_legal())
            clean = 1'b0;
        end
      end

      always @(due)
        if (since >= 0.0 && since == due) begin
          if (clean) fuse_ohm[row][column] = programmed_ohm[row][column];
          fuse_unknown[row][column] = !clean;
        end
    end
  end

endmodule
