// Reset test of hebsplit_ctrl, counting unknown output bits from the first clock edge after RST_N falls.
`timescale 1ns / 1ps
module logic_reset_tb;

  localparam int RESET_EDGES   = 4;
  localparam int RELEASE_EDGES = 96;

  // DEVICE UNDER TEST
  // The data inputs start unknown and stay so until just before RST_N rises, because
  // the reset alone must bring every output to a known value.
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        park;
  logic        trim_mode;
  logic [9:0]  code;
  logic        trim_we;
  logic [4:0]  trim_addr;
  logic [5:0]  trim_data;
  logic [41:0] up;
  logic [41:0] dn;
  logic        lsb_rst;
  logic        rf_off;
  logic        cf_rst;

  hebsplit_ctrl dut (
    .CLK       (clk),
    .RST_N     (rst_n),
    .PARK      (park),
    .TRIM_MODE (trim_mode),
    .CODE      (code),
    .TRIM_WE   (trim_we),
    .TRIM_ADDR (trim_addr),
    .TRIM_DATA (trim_data),
    .UP        (up),
    .DN        (dn),
    .LSB_RST   (lsb_rst),
    .RF_OFF    (rf_off),
    .CF_RST    (cf_rst)
  );

  always #25 clk = ~clk;

  // UNKNOWN BITS
  function automatic int unknown_bits;
    logic [88:0] outputs = {up, dn, lsb_rst, rf_off, cf_rst};
    int count = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  int  unknowns = 0;
  int  samples = 0;
  bit  counting = 0;

  // Each period is sampled 1 ns after both clock edges and 5 ns before the next rising edge.
  always @(posedge clk) begin
    #1  if (counting) begin unknowns += unknown_bits(); samples++; end
    #25 if (counting) begin unknowns += unknown_bits(); samples++; end
    #19 if (counting) begin unknowns += unknown_bits(); samples++; end
  end

  // SEQUENCE
  initial begin
    repeat (3) @(posedge clk);

    // Some output must still be unknown here, or a design or simulator that starts at known
    // values would pass without its reset.
    #10 if (unknown_bits() == 0) $fatal(1, "every output was known before reset");

    rst_n = 1'b0;
    @(posedge clk);
    counting = 1;
    repeat (RESET_EDGES - 1) @(posedge clk);

    // Known inputs before release, then every level with the words still at reset
    #10 {park, trim_mode, trim_we, trim_addr, trim_data, code} = '0;
    #5  rst_n = 1'b1;
    for (int count = 0; count < RELEASE_EDGES; count++) begin
      @(posedge clk);
      #10 code = 33 * (count % 32);
      trim_mode = (count / 8) % 2;
      park = (count % 13) == 12;
    end
    #36;                                   // past the last period's third sample

    if (samples != 3 * (RESET_EDGES + RELEASE_EDGES)) $fatal(1, "%0d samples taken, expected %0d", samples,
                                                           3 * (RESET_EDGES + RELEASE_EDGES));
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
