// Trim bench shell: writes the words that the measurement left while ngspice was stopped.
`timescale 1ps / 1ps
module hebsplit_ctrl_trim (
  input  logic [25:0] pins_in,  // as hebsplit_ctrl_cosim; the trim port pins are not used
  output logic [30:0] msb_up,
  output logic [30:0] msb_dn,
  output logic [24:0] lsb_trim
);

  logic [41:0] up;
  logic [41:0] dn;
  logic        lsb_rst;
  logic        rf_off;
  logic        cf_rst;
  logic        write;
  logic [4:0]  address;
  logic [5:0]  data;
  logic [5:0]  words [1:31];
  int          next;

  hebsplit_ctrl ctrl (
    .CLK       (pins_in[25]),
    .RST_N     (pins_in[24]),
    .PARK      (pins_in[23]),
    .TRIM_MODE (pins_in[22]),
    .CODE      (pins_in[21:12]),
    .TRIM_WE   (write),
    .TRIM_ADDR (address),
    .TRIM_DATA (data),
    .UP        (up),
    .DN        (dn),
    .LSB_RST   (lsb_rst),
    .RF_OFF    (rf_off),
    .CF_RST    (cf_rst)
  );

  assign msb_up   = up[30:0];
  assign msb_dn   = dn[30:0];
  assign lsb_trim = {rf_off, cf_rst, lsb_rst, dn[41:31], up[41:31]};

  initial begin
    write = 0;
    address = 0;
    data = 0;
    next = 0;
  end

  // WORD FILE
  // The file appears only while ngspice is stopped, so it is looked for at every falling edge.
  always @(negedge pins_in[25]) begin
    int handle;
    write <= 0;
    if (next == 0) begin
      handle = $fopen("trim_words.hex", "r");
      if (handle != 0) begin
        $fclose(handle);
        $readmemh("trim_words.hex", words);
        next = 1;
      end
    end else if (next <= 31) begin
      write <= 1;
      address <= next[4:0];
      data <= words[next];
      next = next + 1;
    end
  end

endmodule
