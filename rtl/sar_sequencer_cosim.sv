// Sequencer packed for d_cosim: one input vector, and the 82 outputs split into words
// of at most 32 bits, because the stock shim reads each port as one machine word.
// The words are declared ascending, so the d_cosim output list runs out_0[0] (sample)
// to out_2[17] (cal_b[4]) in the order of the packed vector below.

/* verilator lint_off ASCRANGE */
module sar_sequencer_cosim (
  input  logic [3:0]  in,
  output logic [0:31] out_0,
  output logic [0:31] out_1,
  output logic [0:17] out_2
);
/* verilator lint_on ASCRANGE */

  logic        sample, sample_b, cm, cm_b, iso, iso_b, hold, hold_b, latch;
  logic [10:0] drvp_b, drvn_b;
  logic [4:0]  calp_up_b, calp_down, caln_up_b, caln_down;
  logic        lsbp_up_b, lsbp_down, lsbn_up_b, lsbn_down;
  logic [9:0]  data;
  logic        valid, cal_done;
  logic [4:0]  trim, cal_a, cal_b;
  logic [81:0] out;

  sar_sequencer sequencer (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .comp      (in[2]),
    .start     (in[3]),
    .sample    (sample),
    .sample_b  (sample_b),
    .cm        (cm),
    .cm_b      (cm_b),
    .iso       (iso),
    .iso_b     (iso_b),
    .hold      (hold),
    .hold_b    (hold_b),
    .latch     (latch),
    .drvp_b    (drvp_b),
    .drvn_b    (drvn_b),
    .calp_up_b (calp_up_b),
    .calp_down (calp_down),
    .caln_up_b (caln_up_b),
    .caln_down (caln_down),
    .lsbp_up_b (lsbp_up_b),
    .lsbp_down (lsbp_down),
    .lsbn_up_b (lsbn_up_b),
    .lsbn_down (lsbn_down),
    .data      (data),
    .valid     (valid),
    .cal_done  (cal_done),
    .trim      (trim),
    .cal_a     (cal_a),
    .cal_b     (cal_b)
  );

  // Bit 0 is sample
  assign out = {cal_b, cal_a, trim, cal_done, valid, data, lsbn_down, lsbn_up_b, lsbp_down,
                lsbp_up_b, caln_down, caln_up_b, calp_down, calp_up_b, drvn_b, drvp_b, latch,
                hold_b, hold, iso_b, iso, cm_b, cm, sample_b, sample};

  for (genvar i = 0; i < 32; i++) begin : word_0
    assign out_0[i] = out[i];
    assign out_1[i] = out[32 + i];
  end
  for (genvar i = 0; i < 18; i++) begin : word_2
    assign out_2[i] = out[64 + i];
  end

endmodule
