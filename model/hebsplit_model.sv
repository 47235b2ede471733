// Charge model of the Hebsplit array, one step a clock period.
`timescale 1ns / 1ps
module hebsplit_model;

  // PARAMETERS
  real q_msb [0:30];   // C, differential, DN to UP
  real q_lsb [0:4];
  real q_trim [0:5];
  real d_ns;           // clock edge to charge
  real k_step;         // charge lost by a step of n LSB: k_step n^2, per unit of its charge
  real bank_ratio;     // LSB side's charge into the TIA against the units', both from held-node runs

  bit seen_msb [0:30];
  bit seen_lsb [0:4];
  bit seen_trim [0:5];
  bit seen_d, seen_k, seen_bank;

  // TRIM WORDS
  // Index 0 stays at mid-scale, as the logic drives level 0.
  int word [0:31];

  // CHARGE OF ONE CODE
  function automatic real charge(int code);
    int level, lsb, trim;
    real q, side;
    level = code / 32;
    lsb = code % 32;
    trim = word[level];
    q = 0.0;
    side = 0.0;
    for (int k = 0; k < level; k++) q += q_msb[k];
    for (int b = 0; b < 5; b++) if (lsb[b]) side += q_lsb[b];
    for (int b = 0; b < 6; b++) if (trim[b]) side += q_trim[b];
    return q + bank_ratio * side;
  endfunction

  // CHARGE THAT A STEP DELIVERS
  // The first stage compresses a large step as its square, measured at the corner.
  function automatic real delivered(real step);
    real lsb, n;
    lsb = 0.0;
    for (int b = 0; b < 5; b++) lsb += q_lsb[b];
    lsb = bank_ratio * lsb / 31.0;
    n = step / lsb;
    return step * (1.0 - k_step * n * n);
  endfunction

  // PARAMETERS FILE
  task automatic read_params(string path);
    int fd, count, index, line_number;
    string line, name;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameters file %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (is_blank(line)) continue;
      count = $sscanf(line, "%s = %f", name, value);
      if (count != 2) $fatal(1, "%s:%0d: expected 'name = value'", path, line_number);
      if ($sscanf(name, "q_msb%d", index) == 1 && index >= 0 && index < 31) begin
        q_msb[index] = value;
        seen_msb[index] = 1;
      end else if ($sscanf(name, "q_lsb%d", index) == 1 && index >= 0 && index < 5) begin
        q_lsb[index] = value;
        seen_lsb[index] = 1;
      end else if ($sscanf(name, "q_trim%d", index) == 1 && index >= 0 && index < 6) begin
        q_trim[index] = value;
        seen_trim[index] = 1;
      end else if (name == "d_ns") begin
        d_ns = value;
        seen_d = 1;
      end else if (name == "k_step") begin
        k_step = value;
        seen_k = 1;
      end else if (name == "bank_ratio") begin
        bank_ratio = value;
        seen_bank = 1;
      end else begin
        $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
      end
    end
    $fclose(fd);

    foreach (seen_msb[k]) if (!seen_msb[k]) $fatal(1, "%s: q_msb%0d missing", path, k);
    foreach (seen_lsb[b]) if (!seen_lsb[b]) $fatal(1, "%s: q_lsb%0d missing", path, b);
    foreach (seen_trim[b]) if (!seen_trim[b]) $fatal(1, "%s: q_trim%0d missing", path, b);
    if (!(seen_d && seen_k && seen_bank)) $fatal(1, "%s: d_ns, k_step and bank_ratio are all needed", path);
  endtask

  function automatic bit is_blank(string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1;
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 0;
    end
    return 1;
  endfunction

  // RUN
  // A code line holds one code. A line "trim LEVEL WORD" loads a word, which the
  // next code line uses, as the logic does with a write on the clock edge.
  initial begin
    string params_path, codes_path, out_path, line, keyword;
    int fd_codes, fd_out, code, previous, level, value, count, period, line_number;
    real period_ns;

    for (int k = 0; k < 32; k++) word[k] = 32;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is needed");
    read_params(params_path);
    if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 50.0;
    if (!$value$plusargs("out=%s", out_path)) out_path = "";
    fd_out = (out_path == "") ? 32'h8000_0001 : $fopen(out_path, "w");
    if (fd_out == 0) $fatal(1, "cannot write %s", out_path);

    if ($value$plusargs("codes=%s", codes_path)) begin
      fd_codes = $fopen(codes_path, "r");
      if (fd_codes == 0) $fatal(1, "cannot open code file %s", codes_path);
      $fdisplay(fd_out, "# period launch_ns step_c");
      previous = 0;
      period = 0;
      line_number = 0;
      while ($fgets(line, fd_codes) > 0) begin
        line_number++;
        if (is_blank(line)) continue;
        if ($sscanf(line, "%s %d %d", keyword, level, value) == 3 && keyword == "trim") begin
          if (level < 1 || level > 31 || value < 0 || value > 63)
            $fatal(1, "%s:%0d: trim word out of range", codes_path, line_number);
          word[level] = value;
          continue;
        end
        count = $sscanf(line, "%d", code);
        if (count != 1 || code < 0 || code > 1023)
          $fatal(1, "%s:%0d: expected a code 0..1023", codes_path, line_number);
        $fdisplay(fd_out, "%0d %.6f %.6e", period, period * period_ns + d_ns, delivered(charge(code) - charge(previous)));
        previous = code;
        period++;
      end
      $fclose(fd_codes);
    end

    if ($test$plusargs("table")) begin
      $fdisplay(fd_out, "# code charge_c");
      for (int d = 0; d < 1024; d++) $fdisplay(fd_out, "%0d %.6e", d, charge(d));
    end

    if (out_path != "") $fclose(fd_out);
    $finish;
  end

endmodule
