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
  real cb_over_cu   = 1.3;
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

  function automatic int removed_units();
    int units = 0;
    for (int i = 0; i < 5; i++)
      if (tristate_level(calp_up_b[i], calp_down[i]) < 0.0) units += 1 << i;
    return units;
  endfunction

  function automatic real top_difference();
    real scale, weight, difference, p, n;
    scale = (32.0 + bridge_error + removed_units() * CAL_STEP / cb_over_cu) / 32.0;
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
    scale = (32.0 + bridge_error + removed_units() * CAL_STEP / cb_over_cu) / 32.0;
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
