// Self-checking testbench of hebsplit_ctrl against a reference model of its operation.
`timescale 1ns / 1ps
module logic_tb;

  localparam int SEED          = 7;
  localparam int RANDOM_CYCLES = 20000;
  localparam int REPORT_LIMIT  = 20;       // mismatches printed in full

  // DEVICE UNDER TEST
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        park = 1'b0;
  logic        trim_mode = 1'b0;
  logic [9:0]  code = '0;
  logic        trim_we = 1'b0;
  logic [4:0]  trim_addr = '0;
  logic [5:0]  trim_data = '0;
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

  always #25 clk = ~clk;                   // 20 MHz

  // REFERENCE MODEL
  // After RST_N rises the logic stays parked for two rising edges and follows its inputs
  // from the third, trim writes included.
  logic [41:0] up_model;
  logic [41:0] dn_model;
  logic        lsb_rst_model;
  logic        rf_off_model;
  logic [5:0]  word_model [1:31];
  int          released;
  bit          model_known = 0;

  function automatic logic [41:0] plates(input logic [9:0] value);
    int          level = value / 32;
    logic [31:0] units = (32'd1 << level) - 32'd1;
    logic [5:0]  trim = (level == 0) ? 6'd32 : word_model[level];
    return {trim, value[4:0], units[30:0]};
  endfunction

  task automatic model_park(input logic mode);
    up_model      = '0;
    dn_model      = '0;
    lsb_rst_model = 1'b1;
    rf_off_model  = mode;
  endtask

  always @(negedge rst_n) begin
    model_known = 1;
    released = 0;
    model_park(1'b0);
    for (int level = 1; level < 32; level++) word_model[level] = 6'd32;
  end

  always @(posedge clk)
    if (model_known && rst_n === 1'b1) begin
      if (released < 2) begin
        released++;
      end else begin
        if (park) begin
          model_park(trim_mode);
        end else begin
          up_model      = plates(code);
          dn_model      = ~plates(code);
          lsb_rst_model = 1'b0;
          rf_off_model  = trim_mode;
        end
        if (trim_we && trim_addr != 0) word_model[trim_addr] = trim_data;
      end
    end

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT) $display("mismatch at %0t: %s", $realtime, what);
  endtask

  task automatic check(input string phase);
    if (!model_known) return;
    checks++;
    if (up !== up_model) fail($sformatf("%s UP %h, expected %h", phase, up, up_model));
    if (dn !== dn_model) fail($sformatf("%s DN %h, expected %h", phase, dn, dn_model));
    if (lsb_rst !== lsb_rst_model) fail($sformatf("%s LSB_RST %b, expected %b", phase, lsb_rst, lsb_rst_model));
    if (rf_off !== rf_off_model) fail($sformatf("%s RF_OFF %b, expected %b", phase, rf_off, rf_off_model));
    if (cf_rst !== (rf_off_model & ~clk))
      fail($sformatf("%s CF_RST %b, expected %b", phase, cf_rst, rf_off_model & ~clk));
  endtask

  // Inputs change 10 ns and 40 ns after each rising edge, so the checks at 5, 30 and 45 ns
  // see both phases of the clock and catch any path from an input that skips the register.
  always @(posedge clk) begin
    #5  check("high");
    #25 check("low");
    #15 check("late");
  end

  // An output register may only move on a rising clock edge or the fall of RST_N, and
  // CF_RST only on a clock edge or the fall of RST_N.
  realtime clock_rise = -1.0;
  realtime clock_fall = -1.0;
  realtime reset_fall = -1.0;

  always @(posedge clk) clock_rise = $realtime;
  always @(negedge clk) clock_fall = $realtime;
  always @(negedge rst_n) reset_fall = $realtime;

  always @(up or dn or lsb_rst or rf_off)
    if (model_known && $realtime != clock_rise && $realtime != reset_fall)
      fail("a registered output moved away from a clock edge");

  always @(cf_rst)
    if (model_known && $realtime != clock_rise && $realtime != clock_fall && $realtime != reset_fall)
      fail("CF_RST moved away from a clock edge");

  // STIMULUS
  int seed = SEED;

  function automatic int pick(input int range);
    return {$random(seed)} % range;
  endfunction

  task automatic apply(input logic [9:0] next_code, input logic next_park, input logic next_mode,
                       input logic next_we, input logic [4:0] next_addr, input logic [5:0] next_data);
    code      = next_code;
    park      = next_park;
    trim_mode = next_mode;
    trim_we   = next_we;
    trim_addr = next_addr;
    trim_data = next_data;
  endtask

  // One clock period: random values between the edges, then the values for the next edge.
  task automatic cycle(input logic [9:0] next_code, input logic next_park = 1'b0,
                       input logic next_mode = 1'b0, input logic next_we = 1'b0,
                       input logic [4:0] next_addr = '0, input logic [5:0] next_data = '0);
    @(posedge clk);
    #10 apply(pick(1024), pick(2), pick(2), pick(2), pick(32), pick(64));
    #30 apply(next_code, next_park, next_mode, next_we, next_addr, next_data);
  endtask

  task automatic hold(input int count);
    repeat (count) cycle(code, park, trim_mode, 1'b0);
  endtask

  // RST_N falls at fall ns after a rising edge and rises at rise ns after the last of edges more.
  task automatic reset_pulse(input real fall, input int edges, input real rise);
    if (edges == 0 && rise <= fall) $fatal(1, "reset pulse rises before it falls");
    @(posedge clk);
    #(fall) rst_n = 1'b0;
    repeat (edges) @(posedge clk);
    if (edges > 0) #(rise) rst_n = 1'b1;
    else #(rise - fall) rst_n = 1'b1;
  endtask

  function automatic logic [5:0] test_word(input int level);
    return (5 * level + 3) % 64;           // covers 0 and 63, never 32
  endfunction

  int level;
  int edges;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset from power-up, released with CLK high, then the release timing at full scale
    hold(2);
    reset_pulse(12, 3, 15);
    apply(10'd1023, 1'b0, 1'b0, 1'b0, 5'd0, 6'd0);
    hold(4);
    cycle(10'd0);
    cycle(10'd1023);

    // Every code with the words at reset
    for (int value = 0; value < 1024; value++) cycle(value);

    // Trim writes: each word written while its own level is applied, address 0 ignored
    for (level = 1; level < 32; level++)
      cycle(32 * level + pick(32), 1'b0, 1'b0, 1'b1, level, test_word(level));
    cycle(10'd31, 1'b0, 1'b0, 1'b1, 5'd0, 6'd5);
    cycle(10'd0);
    cycle(10'd17);
    for (level = 31; level >= 0; level--) cycle(32 * level + pick(32));
    for (level = 0; level < 32; level++) begin
      cycle(32 * level);
      cycle(32 * level + 31);
    end

    // Writes while parked and overwrites back to back
    cycle(10'd233, 1'b1, 1'b0, 1'b1, 5'd7, 6'd45);
    cycle(10'd233, 1'b1, 1'b0, 1'b1, 5'd7, 6'd46);
    cycle(10'd233);
    cycle(10'd233, 1'b0, 1'b0, 1'b1, 5'd7, 6'd47);
    cycle(10'd240, 1'b0, 1'b0, 1'b1, 5'd8, 6'd1);
    cycle(10'd240);
    cycle(10'd233);

    // Park, trim mode and both together
    cycle(10'd1023, 1'b1);
    hold(3);
    cycle(10'd1023, 1'b0);
    cycle(10'd512, 1'b1, 1'b1);
    hold(2);
    cycle(10'd512, 1'b0, 1'b1);
    cycle(10'd511, 1'b1, 1'b0);
    cycle(10'd511, 1'b0, 1'b0);

    // The production trim sequence in trim mode
    cycle(10'd31, 1'b0, 1'b1);
    cycle(10'd31, 1'b0, 1'b1);
    for (level = 1; level < 32; level++) begin
      cycle(32 * level - 1, 1'b0, 1'b1);
      cycle(32 * level, 1'b0, 1'b1);
    end
    cycle(10'd992, 1'b0, 1'b0);
    hold(2);

    // Reset inside a period, with no edge while RST_N is low
    reset_pulse(12, 0, 20);
    hold(4);
    for (level = 0; level < 32; level++) cycle(32 * level + level);

    // Reset asserted with CLK low and released with CLK low, in trim mode
    cycle(10'd700, 1'b0, 1'b1);
    hold(2);
    reset_pulse(35, 1, 38);
    hold(5);
    reset_pulse(35, 4, 15);
    hold(5);

    // Random run: every input, with resets now and then
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      if (pick(500) == 0) begin
        edges = pick(4);
        if (edges == 0) reset_pulse(12, 0, pick(2) ? 20 : 38);
        else reset_pulse(pick(2) ? 12 : 35, edges, pick(2) ? 15 : 38);
      end
      cycle(pick(1024), pick(16) == 0, pick(64) == 0 ? !trim_mode : trim_mode, pick(5) == 0,
            pick(32), pick(64));
    end
    hold(3);

    if (checks < 3 * RANDOM_CYCLES) $fatal(1, "only %0d checks ran", checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
