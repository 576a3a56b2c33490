// Behavioural capacitor array and comparator for the sequencer testbenches
`timescale 1ns/10ps

module adc_model (
  input  logic        sample,
  input  logic        cm,
  input  logic        iso,
  input  logic        hold,
  input  logic        latch,
  input  logic [10:0] drvp_b,
  input  logic [10:0] drvn_b,
  input  logic [4:0]  calp_up_b,
  input  logic [4:0]  calp_down,
  input  logic [4:0]  caln_up_b,
  input  logic [4:0]  caln_down,
  input  logic        lsbp_up_b,
  input  logic        lsbp_down,
  input  logic        lsbn_up_b,
  input  logic        lsbn_down,
  output logic        comp
);

  // Figures in LSB of the differential top-plate voltage
  real vin          = 0.0;
  real bridge_error = 0.0;
  real offset       = 0.0;
  localparam real CAL_STEP = 0.25;

  // Plate levels (1 at vrefp, 0 at vrefn) when each node was last held
  real main_p0 [11];
  real main_n0 [11];
  real cal_p0 [5];
  real cal_n0 [5];
  real base;

  initial comp = 1'b0;

  function automatic bit lsb_side(int k);
    return k <= 4 || k == 10;
  endfunction

  // A floated tristate reads as -1, so it drops out of the charge sum.
  function automatic real tristate_level(logic up_b, logic down);
    if (!up_b && !down) return 1.0;
    if (up_b && down) return 0.0;
    if (up_b && !down) return -1.0;
    return 0.5;
  endfunction

  // E(t) - E(0) for every trim word t, from the DAC bench's figures that the trim table is
  // generated from, so that the model's floated capacitors remove what the drawn array does
  real removal [32];

  initial begin
    int    file, word, found;
    real   value;
    string line;
    found = 0;
    file = $fopen("data/dac_weights_tt.txt", "r");
    if (file == 0) $fatal(1, "adc_model: data/dac_weights_tt.txt not found");
    while ($fgets(line, file)) begin
      if ($sscanf(line, "e_t%d = %f", word, value) == 2 && word >= 0 && word < 32) begin
        removal[word] = value;
        found++;
      end
    end
    $fclose(file);
    if (found != 32) $fatal(1, "adc_model: %0d of 32 trim words in data/dac_weights_tt.txt", found);
    for (int t = 31; t >= 0; t--) removal[t] -= removal[0];
  end

  function automatic int removed_word();
    int word = 0;
    for (int i = 0; i < 5; i++)
      if (tristate_level(calp_up_b[i], calp_down[i]) < 0.0) word += 1 << i;
    return word;
  endfunction

  function automatic real top_difference();
    real scale, weight, difference, p, n;
    scale = (32.0 + bridge_error + removal[removed_word()]) / 32.0;
    difference = base;
    for (int k = 0; k < 11; k++) begin
      if (k == 10) weight = scale;
      else if (k <= 4) weight = (1 << k) * scale;
      else weight = 1 << k;
      difference += weight * ((!drvp_b[k] - main_p0[k]) - (!drvn_b[k] - main_n0[k])) / 2.0;
    end
    for (int i = 0; i < 5; i++) begin
      p = tristate_level(calp_up_b[i], calp_down[i]);
      n = tristate_level(caln_up_b[i], caln_down[i]);
      if (p >= 0.0 && cal_p0[i] >= 0.0)
        difference += CAL_STEP * (1 << i) * (p - cal_p0[i]) / 2.0;
      if (n >= 0.0 && cal_n0[i] >= 0.0)
        difference -= CAL_STEP * (1 << i) * (n - cal_n0[i]) / 2.0;
    end
    return difference;
  endfunction

  // Code an exact search would reach on the present weights
  function automatic int exact_code();
    real scale, dac;
    int  highest = 0;
    scale = (32.0 + bridge_error + removal[removed_word()]) / 32.0;
    for (int code = 0; code < 1024; code++) begin
      dac = 0.0;
      for (int k = 0; k < 10; k++)
        if (code[k]) dac += k <= 4 ? (1 << k) * scale : 1 << k;
      if (vin + offset + dac - 512.0 <= 0.0) highest = code;
    end
    return 1023 - highest;
  endfunction

  // Node snapshots
  always @* begin
    if (sample || cm) begin
      base = sample ? vin : 0.0;
      for (int k = 0; k < 11; k++) begin
        main_p0[k] = !drvp_b[k];
        main_n0[k] = !drvn_b[k];
      end
    end
    if (sample || cm || !lsbp_up_b || lsbp_down || !lsbn_up_b || lsbn_down) begin
      for (int k = 0; k < 11; k++)
        if (lsb_side(k)) begin
          main_p0[k] = !drvp_b[k];
          main_n0[k] = !drvn_b[k];
        end
      for (int i = 0; i < 5; i++) begin
        cal_p0[i] = tristate_level(calp_up_b[i], calp_down[i]);
        cal_n0[i] = tristate_level(caln_up_b[i], caln_down[i]);
      end
    end
  end

  // Comparator input is the top-plate difference through iso, vcm through hold
  always @(posedge latch) begin
    real input_difference;
    input_difference = iso ? top_difference() : 0.0;
    comp <= #5 (input_difference + offset) > 0.0;
  end

endmodule
