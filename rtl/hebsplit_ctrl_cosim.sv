// Shell of hebsplit_ctrl with ports of at most 32 bits for ngspice's d_cosim.
`timescale 1ps / 1ps
module hebsplit_ctrl_cosim (
  input  logic [25:0] pins_in,  // CLK, RST_N, PARK, TRIM_MODE, CODE[9:0], TRIM_WE, TRIM_ADDR[4:0], TRIM_DATA[5:0]
  output logic [30:0] msb_up,   // UP[30:0]
  output logic [30:0] msb_dn,   // DN[30:0]
  output logic [24:0] lsb_trim  // RF_OFF, CF_RST, LSB_RST, DN[41:31], UP[41:31]
);

  // The Icarus bridge passes one 32-bit word for each port and drops the bits above it.
  logic [41:0] up;
  logic [41:0] dn;
  logic        lsb_rst;
  logic        rf_off;
  logic        cf_rst;

  hebsplit_ctrl ctrl (
    .CLK       (pins_in[25]),
    .RST_N     (pins_in[24]),
    .PARK      (pins_in[23]),
    .TRIM_MODE (pins_in[22]),
    .CODE      (pins_in[21:12]),
    .TRIM_WE   (pins_in[11]),
    .TRIM_ADDR (pins_in[10:6]),
    .TRIM_DATA (pins_in[5:0]),
    .UP        (up),
    .DN        (dn),
    .LSB_RST   (lsb_rst),
    .RF_OFF    (rf_off),
    .CF_RST    (cf_rst)
  );

  assign msb_up   = up[30:0];
  assign msb_dn   = dn[30:0];
  assign lsb_trim = {rf_off, cf_rst, lsb_rst, dn[41:31], up[41:31]};

endmodule
