// SQUEF sequencer

module squef_seq #(
  parameter int PGM_CYCLES = 1000,
  parameter int RELEASE_CYCLES = 5,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic       CLK,
  input  logic       RSTn,
  input  logic       RD,
  input  logic       PGM,
  input  logic       TM_EN,
  input  logic [4:0] A,
  input  logic       DIN,
  input  logic [7:0] DQ,
  output logic [3:0] RWLEN,
  output logic [3:0] WWLEN,
  output logic [7:0] SLEN,
  output logic [7:0] SLREL,
  output logic       PGMEN,
  output logic       BL_PCG,
  output logic       BL_LOADB,
  output logic       SAEN,
  output logic       VSEL,
  output logic       CMPEN,
  output logic [7:0] PD,
  output logic       BUSY
);

  localparam int LONGEST = PGM_CYCLES > SETTLE_CYCLES ? PGM_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2((LONGEST > RELEASE_CYCLES ? LONGEST : RELEASE_CYCLES) + 1);

  typedef enum logic [3:0] {
    IDLE,
    PRECHARGE,
    DEVELOP,
    SENSE,
    FINISH,
    WORDLINE,
    PULSE,
    RELEASE,
    SETTLE
  } state_t;

  state_t state, next;

  logic [1:0] sync;
  logic       reset_n;
  logic       rd_last, pgm_last;
  logic       start_read, start_program;
  logic [1:0] row;
  logic [2:0] column;
  logic       data;
  logic       verify;
  logic       loading;
  logic       verify_after;
  logic [1:0] pd_row;
  logic       pd_valid;
  logic       need_load;
  logic       load_done;
  logic [1:0] next_row;
  logic [2:0] next_column;
  logic       next_verify;
  logic       reading, writing;
  logic [COUNT_BITS-1:0] count;

  logic       precharge_early, loads_late;

  // Synchronise reset release
  always_ff @(posedge CLK or negedge RSTn)
    if (!RSTn) sync <= 2'b00;
    else       sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // Detect command edges
  // The last levels reset high, so a level held through reset is not taken as a command.
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      rd_last  <= 1'b1;
      pgm_last <= 1'b1;
    end else begin
      rd_last  <= RD;
      pgm_last <= PGM;
    end

  assign start_read    = state == IDLE && RD && !rd_last && !PGM;
  assign start_program = state == IDLE && PGM && !pgm_last && !RD;
  assign need_load     = !pd_valid || pd_row != A[4:3];
  assign load_done     = state == FINISH && loading;

  // Select the command in force
  // A verify of a row that PD does not hold first reads that row at the read tap into PD, so the
  // compare never judges one row against the data of another.
  assign next_row    = start_read || start_program ? A[4:3] : row;
  assign next_column = start_read || start_program ? A[2:0] : column;
  assign next_verify = start_read    ? TM_EN && !need_load :
                       start_program ? 1'b0 :
                       load_done && verify_after ? 1'b1 : verify;
  assign reading     = next == PRECHARGE || next == DEVELOP || next == SENSE;
  assign writing     = next == WORDLINE || next == PULSE || next == RELEASE;

  // Choose the next state
  always_comb begin
    next = state;
    case (state)
      IDLE:
        if (start_read || start_program && need_load)
          next = PRECHARGE;
        else if (start_program && DIN)
          next = WORDLINE;
      PRECHARGE: if (verify) next = DEVELOP;
                 else next = SENSE;
      DEVELOP:   next = SENSE;
      SENSE:     next = FINISH;
      FINISH:    if (loading && verify_after) next = PRECHARGE;
                 else if (loading && data) next = WORDLINE;
                 else next = IDLE;
      WORDLINE:  next = PULSE;
      PULSE:     if (count == 0) next = RELEASE;
      // WWL stays up while the selected SL falls through its driver's slow pull-up gate, so the
      // program loop takes SL down and SL never steps back up to VPGM when WWL lets go.
      RELEASE:   if (count == 0) next = SETTLE;
      // Hold off the next command while the SL driver lets SL down through its bleed, because a
      // read that starts before its pull-down is back sees a read path of several kOhm.
      SETTLE:    if (count == 0) next = IDLE;
      default:   next = IDLE;
    endcase
  end

  // Step the state and hold the command
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      row          <= '0;
      column       <= '0;
      data         <= 1'b0;
      verify       <= 1'b0;
      loading      <= 1'b0;
      verify_after <= 1'b0;
      count        <= '0;
    end else begin
      state  <= next;
      verify <= next_verify;

      if (start_read || start_program) begin
        row          <= A[4:3];
        column       <= A[2:0];
        data         <= start_program && DIN;
        loading      <= need_load && (start_program || TM_EN);
        verify_after <= start_read && TM_EN && need_load;
      end else if (load_done) begin
        loading      <= 1'b0;
        verify_after <= 1'b0;
      end

      if (next == PULSE && state != PULSE)
        count <= COUNT_BITS'(PGM_CYCLES - 1);
      else if (next == RELEASE && state != RELEASE)
        count <= COUNT_BITS'(RELEASE_CYCLES - 1);
      else if (next == SETTLE && state != SETTLE)
        count <= COUNT_BITS'(SETTLE_CYCLES - 1);
      else if ((state == PULSE || state == RELEASE || state == SETTLE) && count != 0)
        count <= count - 1'b1;
    end

  // Update the program data
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      PD       <= '0;
      pd_row   <= '0;
      pd_valid <= 1'b0;
    end else if (start_program && !need_load) begin
      PD[A[2:0]] <= PD[A[2:0]] | DIN;
    end else if (load_done) begin
      PD       <= DQ | (8'(data) << column);
      pd_row   <= row;
      pd_valid <= 1'b1;
    end

  // Register the macro controls
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      RWLEN           <= '0;
      precharge_early <= 1'b0;
      SAEN            <= 1'b0;
      CMPEN           <= 1'b0;
      VSEL            <= 1'b0;
      WWLEN           <= '0;
      SLREL           <= '0;
      SLEN            <= '0;
      PGMEN           <= 1'b0;
      BUSY            <= 1'b0;
    end else begin
      RWLEN           <= reading ? 4'b0001 << next_row : '0;
      precharge_early <= next == PRECHARGE;
      SAEN            <= next == SENSE;
      CMPEN           <= next == FINISH && next_verify;
      VSEL            <= (reading || next == FINISH) && next_verify;
      WWLEN           <= writing ? 4'b0001 << next_row : '0;
      SLREL           <= writing ? ~(8'b1 << next_column) : '0;
      SLEN            <= next == PULSE ? 8'b1 << next_column : '0;
      // The header stays on for the clocks after SL, so SL falls through its own slow driver and
      // not with VPGM, whose collapse would push edge current through the column's other fuses.
      PGMEN           <= next == PULSE || next == RELEASE;
      BUSY            <= next != IDLE;
    end

  // Switch the loads on the falling edges
  // The loads and the VREF string take the second half of the precharge clock and the first half
  // of the sense clock. The StrongARM samples its inputs as SAEN rises and decides within a few ns,
  // so the loads turn off half a clock later while SAEN still holds the decision, and RWL falls
  // one more half clock later, after BL has stopped drawing current. A verify develops for one more
  // clock, because the verify tap settles about five times slower than the read tap.
  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) loads_late <= 1'b0;
    else          loads_late <= state == PRECHARGE || state == DEVELOP;

  assign BL_PCG   = precharge_early && !loads_late;
  assign BL_LOADB = !loads_late;

endmodule
