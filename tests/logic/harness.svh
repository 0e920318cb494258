// Sequencer and read-path model harness

  // Fuse states, as the specification's rows name them
  localparam real R_INTACT_OHM      = 100.0;
  localparam real R_READ_ONE_OHM    = 5000.0;
  localparam real R_VERIFY_PASS_OHM = 9000.0;
  localparam real R_VERIFY_FAIL_OHM = 3000.0;

  // Stop a run that hangs, by simulated time
  localparam real TIME_LIMIT_NS = 200_000.0 + 40.0 * PGM_CYCLES * 20.0;
  // The sequencer's own release count, so that the checks follow its default
  int release_clocks;
  assign release_clocks = dut.RELEASE_CYCLES;

  int passed = 0;
  int failed = 0;

  logic       CLK   = 1'b0;
  logic       RSTn  = 1'b1;
  logic       RD    = 1'b0;
  logic       PGM   = 1'b0;
  logic       TM_EN = 1'b0;
  logic [4:0] A     = '0;
  logic       DIN   = 1'b0;
  logic [7:0] DOUT;
  logic       PFB;

  logic [3:0]  RWLEN, WWLEN;
  logic [7:0]  SLEN, SLREL, PD;
  logic        PGMEN, BL_PCG, BL_LOADB, SAEN, VSEL, CMPEN, BUSY;
  logic [38:0] outputs;

  // Gather the sequencer outputs
  // Icarus 13 finds a concatenation of nets unknown even when every bit is known, so $isunknown is
  // given this vector instead.
  assign outputs = {BUSY, PD, CMPEN, VSEL, SAEN, BL_LOADB, BL_PCG, PGMEN, SLREL, SLEN, WWLEN, RWLEN};

  squef_seq #(.PGM_CYCLES(PGM_CYCLES)) dut (
    .CLK, .RSTn, .RD, .PGM, .TM_EN, .A, .DIN, .DQ(DOUT),
    .RWLEN, .WWLEN, .SLEN, .SLREL, .PGMEN, .BL_PCG, .BL_LOADB, .SAEN, .VSEL, .CMPEN, .PD, .BUSY
  );

  squef_read macro (
    .RWLEN, .WWLEN, .SLEN, .SLREL, .PGMEN, .BL_PCG, .BL_LOADB, .SAEN, .VSEL, .CMPEN, .PD, .DOUT, .PFB
  );

  always #10 CLK = !CLK;

  // Count one check
  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // Print the totals and stop
  // The run ends normally whatever the count, because the bench reads failures from the totals line
  // and takes a fatal stop for a crash.
  task automatic finish();
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  endtask

  initial begin
    #(TIME_LIMIT_NS);
    check(0, "testbench ends within its time limit");
    finish();
  end

  // Store a row's fuses, blown bits at one resistance
  task automatic store_row(input int row, input logic [7:0] pattern, input real blown_ohm);
    for (int column = 0; column < 8; column++)
      macro.set_fuse(row, column, pattern[column] ? blown_ohm : R_INTACT_OHM);
  endtask

  // Bits of a row whose fuse is above a resistance
  function automatic logic [7:0] fuses_above(input int row, input real ohms);
    logic [7:0] bits;
    for (int column = 0; column < 8; column++)
      bits[column] = macro.fuse_ohm[row][column] > ohms;
    return bits;
  endfunction

  // Hold reset for three clocks and let the release pass the synchroniser
  task automatic reset_sequence();
    @(posedge CLK);
    #2;
    RSTn  = 1'b0;
    RD    = 1'b0;
    PGM   = 1'b0;
    TM_EN = 1'b0;
    DIN   = 1'b0;
    A     = '0;
    repeat (3) @(posedge CLK);
    #2 RSTn = 1'b1;
    repeat (3) @(posedge CLK);
    #1;
  endtask

  // Raise a command for one clock and return just after the capturing edge
  task automatic command(input bit read_command, input bit program_command, input bit test_mode,
                         input logic [4:0] address, input bit data);
    @(posedge CLK);
    #2;
    RD    = read_command;
    PGM   = program_command;
    TM_EN = test_mode;
    A     = address;
    DIN   = data;
    fork
      begin
        @(posedge CLK);
        #2;
        RD    = 1'b0;
        PGM   = 1'b0;
        TM_EN = 1'b0;
      end
    join_none
    @(posedge CLK);
    #1;
  endtask

  // Wait for BUSY to fall, at most a set number of clocks
  task automatic wait_idle(input int limit);
    int clocks = 0;
    while (BUSY !== 1'b0 && clocks < limit) begin
      @(posedge CLK);
      #1;
      clocks++;
    end
    check(BUSY === 1'b0, "operation ends");
  endtask

  task automatic read_row(input logic [1:0] row, input bit test_mode);
    command(1'b1, 1'b0, test_mode, {row, 3'd0}, 1'b0);
    wait_idle(10);
  endtask

  task automatic program_bit(input logic [1:0] row, input logic [2:0] column, input bit data);
    command(1'b0, 1'b1, 1'b0, {row, column}, data);
    wait_idle(PGM_CYCLES + release_clocks + 20);
  endtask

  // Check the control rules at every clock edge
  // A broken rule counts as a failed check. Rules that hold count nothing, so the totals stay
  // those of the explicit checks.
  always @(CLK) begin
    #1;
    if (RSTn === 1'b1 && dut.reset_n === 1'b1) begin
      if ($isunknown(outputs))
        check(0, $sformatf("every sequencer output known out of reset (%b)", outputs));
      if ($countones(RWLEN) > 1 || $countones(WWLEN) > 1 || |RWLEN && |WWLEN)
        check(0, $sformatf("one word line at a time (RWLEN %b WWLEN %b)", RWLEN, WWLEN));
      if (|WWLEN && ($countones(SLREL) != 7 || |(SLREL & SLEN)))
        check(0, $sformatf("seven SL drivers released while WWL is on (SLREL %b SLEN %b)", SLREL, SLEN));
      if (!(|WWLEN) && (|SLREL || |SLEN))
        check(0, $sformatf("SL drivers hold VSS while WWL is off (SLREL %b SLEN %b)", SLREL, SLEN));
      if (|SLEN && PGMEN !== 1'b1 || PGMEN && !(|WWLEN) || $countones(SLEN) > 1)
        check(0, $sformatf("header on under a word line, with at most one SL (PGMEN %b SLEN %b)", PGMEN, SLEN));
      if (SAEN && (!(|RWLEN) || BL_PCG))
        check(0, "SAEN high only with a word line on, after precharge");
      if (BL_LOADB === 1'b0 && (!(|RWLEN) || BL_PCG))
        check(0, "loads on only with a word line on, after precharge");
      if (CMPEN && (SAEN || BL_LOADB !== 1'b1))
        check(0, "compare only after the sense has ended");
    end
  end

  // Check that the loads are on as SAEN rises
  always @(posedge SAEN) begin
    #0.1;
    if (RSTn === 1'b1 && BL_LOADB !== 1'b0)
      check(0, "SAEN rises with the loads on");
  end

  // Fail on a macro output that turns unknown
  // DOUT and PFb power up unknown in the macro's latches, so each is watched from its first known
  // value on.
  bit dout_known = 0;
  bit pfb_known  = 0;

  always @(DOUT)
    if (!$isunknown(DOUT))
      dout_known = 1;
    else if (dout_known)
      check(0, $sformatf("DOUT stays known (DOUT %b)", DOUT));

  always @(PFB)
    if (!$isunknown(PFB))
      pfb_known = 1;
    else if (pfb_known)
      check(0, "PFb stays known");
