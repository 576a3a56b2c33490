// Model runs: the sequencer and the real-number model, one mode per run (+mode=dc, sine, ramp, dies, linearity)
`timescale 1ns/10ps

module model_tb;

  localparam real HALF = 312.5;
  localparam real SAMPLE_PERIOD_S = 10e-6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b1;
  logic        comp;
  logic        sample, sample_b, cm, cm_b, iso, iso_b, hold, hold_b, latch;
  logic [10:0] drvp_b, drvn_b;
  logic [4:0]  calp_up_b, calp_down, caln_up_b, caln_down;
  logic        lsbp_up_b, lsbp_down, lsbn_up_b, lsbn_down;
  logic [9:0]  data;
  logic        valid, cal_done;
  logic [4:0]  trim, cal_a, cal_b;

  sar_sequencer dut (.*);
  sar_adc_model model (.*);

  always #(HALF) clk = ~clk;

  string parameters, mode, out_name;
  int    out, samples, cycles, count, seed, noise, sine_samples, sine_dies;
  real   amplitude, sine_amplitude, level_width;

  // keeps the records' noise clear of the trims' stream
  localparam int RECORD_SEED_OFFSET = 1000003;

  task automatic start_up();
    @(posedge clk);
    #10;
    reset_and_trim();
  endtask

  task automatic reset_and_trim();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
    @(posedge cal_done);
  endtask

  task automatic next_code(output int code);
    @(posedge valid);
    code = data;
  endtask

  // DC inputs, one per line of +inputs, each converted twice and the second code kept
  task automatic run_dc();
    string inputs_name, line;
    int    file, code;
    real   volts;
    if (!$value$plusargs("inputs=%s", inputs_name)) $fatal(1, "model_tb: +inputs missing");
    file = $fopen(inputs_name, "r");
    if (file == 0) $fatal(1, "model_tb: %s not found", inputs_name);
    start_up();
    $fdisplay(out, "trim %0d %0d %0d", trim, cal_a, cal_b);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%f", volts) != 1) continue;
      @(posedge valid);
      model.dc_v = volts;
      next_code(code);
      next_code(code);
      $fdisplay(out, "code %.6f %0d", volts, code);
    end
    $fclose(file);
  endtask

  // Coherent sine: cycles periods in samples conversions
  task automatic run_sine();
    int code;
    start_up();
    $fdisplay(out, "trim %0d %0d %0d", trim, cal_a, cal_b);
    model.amplitude_v = amplitude;
    model.frequency_hz = cycles / (samples * SAMPLE_PERIOD_S);
    repeat (2) next_code(code);
    for (int i = 0; i < samples; i++) begin
      next_code(code);
      $fdisplay(out, "code %0d %0d", i, code);
    end
  endtask

  // Ramp from -amplitude to +amplitude over samples conversions
  task automatic run_ramp();
    int code;
    start_up();
    $fdisplay(out, "trim %0d %0d %0d", trim, cal_a, cal_b);
    repeat (2) next_code(code);
    @(posedge valid);
    model.start_s = $realtime * 1e-9;
    model.ramp_start_v = -amplitude;
    model.ramp_rate = 2.0 * amplitude / (samples * SAMPLE_PERIOD_S);
    for (int i = 0; i < samples; i++) begin
      next_code(code);
      $fdisplay(out, "code %0d %0d", i, code);
    end
  endtask

  // Dies drawn from the capacitor and offset mismatch, each trimmed once. With +errors=1 each die
  // line is followed by the die's bridge error at every trim word.
  task automatic run_dies();
    int errors;
    if (!$value$plusargs("errors=%d", errors)) errors = 0;
    for (int die = 0; die < count; die++) begin
      model.draw_die(seed + die);
      start_up();
      $fdisplay(out, "die %0d %0d %0d %0d %.6f %.6f", die, trim, cal_a, cal_b,
                model.bridge_error_lsb(trim), model.bridge_error_lsb(5'd0));
      if (errors != 0) begin
        $fwrite(out, "errors %0d", die);
        for (int word = 0; word < 32; word++) $fwrite(out, " %.6f", model.bridge_error_lsb(5'(word)));
        $fdisplay(out);
      end
    end
  endtask

  // Dies of run_dies, each trimmed exactly as there, then its transition levels without noise and,
  // for the first sine_dies, a sine with noise. Die k must meet the same noise draws in its trim as
  // in run_dies, so the trims keep a stream of their own that the records skip, every reset falls
  // 10 ns into clock 0 of a conversion as there, and the clock that run_dies spends between cal_done
  // and the next reset is spent here before the records.
  task automatic run_linearity();
    int trim_state, record_state, code;
    record_state = seed + RECORD_SEED_OFFSET;
    for (int die = 0; die < count; die++) begin
      model.draw_die(seed + die);
      @(posedge clk);
      #10;
      if (die > 0) begin
        model.noise_on = noise != 0;
        model.noise_seed = trim_state;
      end
      reset_and_trim();
      $fdisplay(out, "die %0d %0d %0d %0d %.6f %.6f", die, trim, cal_a, cal_b,
                model.bridge_error_lsb(trim), model.bridge_error_lsb(5'd0));
      @(posedge clk);
      #10;
      trim_state = model.noise_seed;

      model.noise_on = 1'b0;
      find_levels(die, die == 0);
      if (die >= sine_dies) continue;

      // sine
      model.dc_v = 0.0;
      model.amplitude_v = sine_amplitude;
      model.frequency_hz = cycles / (sine_samples * SAMPLE_PERIOD_S);
      model.noise_on = noise != 0;
      model.noise_seed = record_state;
      repeat (2) next_code(code);
      model.start_s = $realtime * 1e-9;
      $fwrite(out, "sine %0d", die);
      for (int i = 0; i < sine_samples; i++) begin
        next_code(code);
        $fwrite(out, " %0d", code);
      end
      $fdisplay(out);
      record_state = model.noise_seed;
      model.amplitude_v = 0.0;
      model.frequency_hz = 0.0;
    end
  endtask

  // One conversion of a DC input, called on the valid edge that ends the one before. The input is
  // set before the next sampling edge, so the code on the following valid edge is already its own.
  int conversions;

  task automatic convert(input real volts, output int code);
    model.dc_v = volts;
    next_code(code);
    conversions++;
  endtask

  // Transition levels of the present die without noise, in volts. Level k, the lowest input that
  // converts to code k or above, is bracketed by two conversions around the input where the die's
  // static weights put it, the bracket is widened while a conversion disagrees and then halved
  // until it is no wider than level_width, and its midpoint is recorded. With recheck every bracket
  // end is converted once more in a scattered order, and a code that differs stops the run,
  // because it would mean that a code depends on the input before it.
  real level_low [1024], level_high [1024];

  task automatic find_levels(input int die, input bit recheck);
    real  predicted, low, high, middle, step, widest;
    int   code;
    bit   high_known;
    model.prepare_exact(trim);
    conversions = 0;
    widest = 0.0;
    @(posedge valid);
    for (int k = 1; k <= 1023; k++) begin
      predicted = (model.die_offset_v + model.offset_extra_v - model.search_level(k - 1, 0.0))
                  / model.code_input_gain;
      low = predicted - 0.5 * level_width;
      high = predicted + 0.5 * level_width;
      step = level_width;
      high_known = 1'b0;
      convert(low, code);
      while (code >= k) begin
        high = low;
        high_known = 1'b1;
        low -= step;
        step *= 2.0;
        if (step > 4.0) $fatal(1, "model_tb: die %0d has no level %0d", die, k);
        convert(low, code);
      end
      if (!high_known) convert(high, code);
      while (code < k) begin
        low = high;
        high += step;
        step *= 2.0;
        if (step > 4.0) $fatal(1, "model_tb: die %0d has no level %0d", die, k);
        convert(high, code);
      end
      while (high - low > 1.000001 * level_width) begin
        middle = 0.5 * (low + high);
        convert(middle, code);
        if (code >= k) high = middle;
        else low = middle;
      end
      level_low[k] = low;
      level_high[k] = high;
      if (high - low > widest) widest = high - low;
    end

    $fwrite(out, "levels %0d %0d %.4e", die, conversions, widest);
    for (int k = 1; k <= 1023; k++) $fwrite(out, " %.9f", 0.5 * (level_low[k] + level_high[k]));
    $fdisplay(out);

    if (!recheck) return;
    for (int i = 0; i < 1023; i++) begin
      int k;
      k = 1 + (i * 389) % 1023;
      convert(level_low[k], code);
      if (code >= k) $fatal(1, "model_tb: die %0d converts %.9f V to %0d on a recheck, below level %0d before",
                            die, level_low[k], code, k);
      convert(level_high[1024 - k], code);
      if (code < 1024 - k) $fatal(1, "model_tb: die %0d converts %.9f V to %0d on a recheck, above level %0d before",
                                  die, level_high[1024 - k], code, 1024 - k);
    end
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model_tb: +parameters missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: +mode missing");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "model_tb: +out missing");
    if (!$value$plusargs("samples=%d", samples)) samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 2039;
    if (!$value$plusargs("count=%d", count)) count = 1000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise)) noise = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.713;
    if (!$value$plusargs("sine_samples=%d", sine_samples)) sine_samples = 4096;
    if (!$value$plusargs("sine_amplitude=%f", sine_amplitude)) sine_amplitude = 0.713;
    if (!$value$plusargs("sine_dies=%d", sine_dies)) sine_dies = count;
    if (!$value$plusargs("level_width=%f", level_width)) level_width = 1e-6;

    model.load(parameters);
    model.noise_on = noise != 0;
    model.noise_seed = seed;
    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", out_name);

    if (mode == "dc") run_dc();
    else if (mode == "sine") run_sine();
    else if (mode == "ramp") run_ramp();
    else if (mode == "dies") run_dies();
    else if (mode == "linearity") run_linearity();
    else $fatal(1, "model_tb: unknown mode %s", mode);

    if (model.shorted_tristates != 0) $fatal(1, "model_tb: %0d tristate pairs both on", model.shorted_tristates);
    $fdisplay(out, "end %0d", model.decisions);
    $fclose(out);
    $finish;
  end

endmodule
