// Charge model of the Hebsplit array, one step a clock period.
`timescale 1ns / 1ps
module hebsplit_model;

  // PARAMETERS
  real q_msb [0:30];   // C, differential, DN to UP
  real q_lsb [0:4];
  real q_trim [0:5];   // stepped where the block run steps the trim bits, else q_lsb[0] 2^b / 8
  real d_ns;           // clock edge to charge
  real k_step;         // charge lost by a step of n LSB: k_step n^2, per unit of its charge
  real bank_ratio;     // LSB side's charge into the TIA against the units', fitted to the macro's output areas
  real a0;             // amplifier DC gain, differential, into its feedback network and load
  real wu;             // amplifier unity-gain frequency, rad/s
  real rf, cf;         // feedback network per side at the tone
  real csum;           // summing node to AC ground, per side
  real rmix, cmix;     // mixer source per side, as the bench defines it

  bit seen_msb [0:30];
  bit seen_lsb [0:4];
  bit seen_trim [0:5];
  bit seen_d, seen_k, seen_bank;
  bit seen_a0, seen_wu, seen_rf, seen_cf, seen_csum, seen_rmix, seen_cmix;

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

  // TIA
  // Summing node, per side: i + (v_out - v_x) Yf = v_x (Ymix + s Csum) with v_out = -A v_x, so
  // v_out / i = -1 / (Yf (1 + 1/A) + (Ymix + s Csum) / A), where A = A0 / (1 + s A0 / wu)
  // and 1/A = 1/A0 + s/wu. Complex values are kept as real and imaginary parts.
  task automatic transimpedance(input real omega, output real z_re, output real z_im);
    real inv_a_re, inv_a_im, yf_re, yf_im, node_re, node_im, den_re, den_im, norm;
    inv_a_re = 1.0 / a0;
    inv_a_im = omega / wu;
    yf_re = 1.0 / rf;
    yf_im = omega * cf;
    node_re = 1.0 / rmix;
    node_im = omega * (cmix + csum);
    den_re = yf_re * (1.0 + inv_a_re) - yf_im * inv_a_im + node_re * inv_a_re - node_im * inv_a_im;
    den_im = yf_im * (1.0 + inv_a_re) + yf_re * inv_a_im + node_im * inv_a_re + node_re * inv_a_im;
    norm = den_re * den_re + den_im * den_im;
    z_re = -den_re / norm;
    z_im = den_im / norm;
  endtask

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
      end else if (name == "a0") begin
        a0 = value;
        seen_a0 = 1;
      end else if (name == "wu") begin
        wu = value;
        seen_wu = 1;
      end else if (name == "rf") begin
        rf = value;
        seen_rf = 1;
      end else if (name == "cf") begin
        cf = value;
        seen_cf = 1;
      end else if (name == "csum") begin
        csum = value;
        seen_csum = 1;
      end else if (name == "rmix") begin
        rmix = value;
        seen_rmix = 1;
      end else if (name == "cmix") begin
        cmix = value;
        seen_cmix = 1;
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
  // With +tone=FILE the replica's output at the tone is written there: the bin of the charge
  // steps launched inside the window, through the TIA.
  initial begin
    string params_path, codes_path, out_path, tone_path, line, keyword;
    int fd_codes, fd_out, fd_tone, code, previous, level, value, count, period, line_number;
    int window_periods, tone_bin;
    real step, period_ns, first_edge_ns, window_start_ns, launch_ns, omega, window_ns, phase;
    real current_re, current_im, z_re, z_im;

    for (int k = 0; k < 32; k++) word[k] = 32;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is needed");
    read_params(params_path);
    if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 50.0;
    if (!$value$plusargs("out=%s", out_path)) out_path = "";
    fd_out = (out_path == "") ? 32'h8000_0001 : $fopen(out_path, "w");
    if (fd_out == 0) $fatal(1, "cannot write %s", out_path);

    if (!$value$plusargs("tone=%s", tone_path)) tone_path = "";
    if (tone_path != "") begin
      if (!($value$plusargs("first_edge_ns=%f", first_edge_ns) && $value$plusargs("window_start_ns=%f", window_start_ns)
            && $value$plusargs("window_periods=%d", window_periods) && $value$plusargs("tone_bin=%d", tone_bin)))
        $fatal(1, "+tone needs +first_edge_ns, +window_start_ns, +window_periods and +tone_bin");
      if (!(seen_a0 && seen_wu && seen_rf && seen_cf && seen_csum && seen_rmix && seen_cmix))
        $fatal(1, "%s: the output at the tone needs a0, wu, rf, cf, csum, rmix and cmix", params_path);
      window_ns = window_periods * period_ns;
      omega = 2.0 * 3.14159265358979323846 * tone_bin / (window_ns * 1e-9);
    end
    current_re = 0.0;
    current_im = 0.0;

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
        step = delivered(charge(code) - charge(previous));
        launch_ns = period * period_ns + d_ns;
        $fdisplay(fd_out, "%0d %.6f %.6e", period, launch_ns, step);

        // tone bin of the impulse train, as the bench takes the output's
        launch_ns += first_edge_ns - window_start_ns;
        if (tone_path != "" && launch_ns >= 0.0 && launch_ns < window_ns) begin
          phase = -omega * launch_ns * 1e-9;
          current_re += 2.0 * step * $cos(phase) / (window_ns * 1e-9);
          current_im += 2.0 * step * $sin(phase) / (window_ns * 1e-9);
        end
        previous = code;
        period++;
      end
      $fclose(fd_codes);
    end

    if (tone_path != "") begin
      transimpedance(omega, z_re, z_im);
      fd_tone = $fopen(tone_path, "w");
      if (fd_tone == 0) $fatal(1, "cannot write %s", tone_path);
      $fdisplay(fd_tone, "current_re = %.9e\ncurrent_im = %.9e", current_re, current_im);
      $fdisplay(fd_tone, "transimpedance_re = %.9e\ntransimpedance_im = %.9e", z_re, z_im);
      $fdisplay(fd_tone, "output_re = %.9e\noutput_im = %.9e", z_re * current_re - z_im * current_im,
                z_re * current_im + z_im * current_re);
      $fclose(fd_tone);
    end

    if ($test$plusargs("table")) begin
      $fdisplay(fd_out, "# code charge_c");
      for (int d = 0; d < 1024; d++) $fdisplay(fd_out, "%0d %.6e", d, charge(d));
    end

    if (out_path != "") $fclose(fd_out);
    $finish;
  end

endmodule
