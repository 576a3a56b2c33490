// Reset test: every sequencer output must be known from reset onwards
`timescale 1ns/10ps

module sar_sequencer_reset_tb;

  localparam real HALF = 312.5;

  logic        clk = 1'b0;
  logic        rst_n;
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

  wire [81:0] outputs = {cal_b, cal_a, trim, cal_done, valid, data, lsbn_down, lsbn_up_b,
                         lsbp_down, lsbp_up_b, caln_down, caln_up_b, calp_down, calp_up_b,
                         drvn_b, drvp_b, latch, hold_b, hold, iso_b, iso, cm_b, cm,
                         sample_b, sample};

  logic [81:0] unknown = '0;

  task automatic look();
    for (int i = 0; i < 82; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  // Reset is asserted at time zero, before the clock has ever toggled.
  initial begin
    rst_n = 1'b0;
    model.load("tests/cases/model_die_tt.txt");
    #1 look();
    repeat (8) begin
      #(HALF) clk = ~clk;
      #1 look();
    end
    rst_n = 1'b1;
    repeat (120) begin
      #(HALF) clk = ~clk;
      #1 look();
    end
    $display("reset_unknowns = %0d", $countones(unknown));
    if (unknown != '0) $fatal(1, "unknown outputs after reset: %b", unknown);
    $finish;
  end

endmodule
