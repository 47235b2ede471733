// Thermometer decode and trim-word select for the Hebsplit array.
module hebsplit_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PARK,
  input  logic        TRIM_MODE,
  input  logic [9:0]  CODE,
  input  logic        TRIM_WE,
  input  logic [4:0]  TRIM_ADDR,
  input  logic [5:0]  TRIM_DATA,
  output logic [41:0] UP,       // 30:0 MSB units, 35:31 LSB bits, 41:36 trim bits
  output logic [41:0] DN,
  output logic        LSB_RST,
  output logic        RF_OFF,   // opens Rf's switch
  output logic        CF_RST    // closes Cf's reset switch
);

  localparam logic [5:0] TRIM_MID = 6'd32;

  // RESET SYNCHRONIZER
  // RST_N clears every flop at once and is released on a clock edge, so no flop
  // sees a recovery violation when the tester lets go of it.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TRIM WORDS
  // Address 0 is not stored: level 0 always gets the mid-scale word.
  logic [5:0] word [1:31];

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      for (int k = 1; k < 32; k++) word[k] <= TRIM_MID;
    end else if (TRIM_WE && TRIM_ADDR != 5'd0) begin
      word[TRIM_ADDR] <= TRIM_DATA;
    end

  // DECODE
  logic [4:0]  level;
  logic [4:0]  lsb;
  logic [30:0] msb;
  logic [5:0]  trim;
  logic [41:0] plate;

  assign level = CODE[9:5];
  assign lsb   = CODE[4:0];

  always_comb
    for (int k = 0; k < 31; k++) msb[k] = k < level;

  assign trim  = (level == 5'd0) ? TRIM_MID : word[level];
  assign plate = {trim, lsb, msb};

  // OUTPUT REGISTER
  // Every plate and the LSBN reset leave this one stage, so all of them launch on the same edge.
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      UP      <= '0;
      DN      <= '0;
      LSB_RST <= 1'b1;
      RF_OFF  <= 1'b0;
    end else if (PARK) begin
      UP      <= '0;
      DN      <= '0;
      LSB_RST <= 1'b1;
      RF_OFF  <= TRIM_MODE;
    end else begin
      UP      <= plate;
      DN      <= ~plate;
      LSB_RST <= 1'b0;
      RF_OFF  <= TRIM_MODE;
    end

  // CF RESET
  // CF_RST is CLK low gated by the registered mode. RF_OFF only changes a clock-to-output
  // delay after the rising edge, while CLK is high and the gate is closed, so CF_RST never
  // glitches. It releases Cf through one gate at the rising edge, ahead of the plates, which
  // wait for the register.
  assign CF_RST = RF_OFF & ~CLK;

endmodule
