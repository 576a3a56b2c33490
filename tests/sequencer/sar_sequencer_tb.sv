// Self-checking testbench of the sequencer around the behavioural array and comparator
`timescale 1ns/10ps

module sar_sequencer_tb;

  localparam real PERIOD = 625.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real CAL_STEP = 0.25;

  `include "trim_table.svh"

  logic        clk = 1'b0;
  logic        rst_n;
  logic        comp;
  logic        sample, sample_b, cm, cm_b, iso, iso_b, hold, hold_b, latch;
  logic [10:0] drvp_b, drvn_b;
  logic [4:0]  calp_up_b, calp_down, caln_up_b, caln_down;
  logic        lsbp_up_b, lsbp_down, lsbn_up_b, lsbn_down;
  logic [9:0]  data;
  logic        valid, cal_done;
  logic [4:0]  trim, cal_a, cal_b;

  sar_sequencer dut (.*);
  adc_model model (.*);

  always #(HALF) clk = ~clk;

  int  failures = 0;
  int  edge_checks = 0;
  int  floating_moves = 0;
  int  redrives = 0;
  real min_margin = 1.0e9;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // Output sanity after every edge (R1)
  always @(clk) begin
    #1;
    edge_checks++;
    if (^{sample, sample_b, cm, cm_b, iso, iso_b, hold, hold_b, latch, drvp_b, drvn_b,
          calp_up_b, calp_down, caln_up_b, caln_down, lsbp_up_b, lsbp_down, lsbn_up_b,
          lsbn_down, data, valid, cal_done, trim, cal_a, cal_b} === 1'bx)
      fail("unknown output");
    for (int i = 0; i < 5; i++) begin
      if (!calp_up_b[i] && calp_down[i]) fail($sformatf("calp[%0d] driven both ways", i));
      if (!caln_up_b[i] && caln_down[i]) fail($sformatf("caln[%0d] driven both ways", i));
    end
    if (!lsbp_up_b && lsbp_down) fail("lsbp driven both ways");
    if (!lsbn_up_b && lsbn_down) fail("lsbn driven both ways");
    if (caln_up_b !== ~calp_down || caln_down !== ~calp_up_b) fail("caln is not the mirror of calp");
    if (lsbn_up_b !== ~lsbp_down || lsbn_down !== ~lsbp_up_b) fail("lsbn is not the mirror of lsbp");
    if (drvn_b !== ~drvp_b) fail("drvn_b is not the complement of drvp_b");
    if (sample_b !== ~sample || cm_b !== ~cm || iso_b !== ~iso || hold_b !== ~hold)
      fail("complement output wrong");
    if (hold && iso) fail("hold and iso on together");
    if (latch && clk) fail("latch high while clk is high");
  end

  // Switch release times (R7)
  wire top_held = sample | cm;
  wire lsb_held = !lsbp_up_b | lsbp_down;
  real top_open_time = -1.0e9;
  real lsb_open_time = -1.0e9;

  always @(negedge top_held) top_open_time = $realtime;
  always @(negedge lsb_held) lsb_open_time = $realtime;

  // A plate move is judged 0.1 ns later, once every control of that edge has settled.
  logic [10:0] last_drvp_b;
  logic [4:0]  last_calp_up_b, last_calp_down;
  initial begin
    last_drvp_b = 11'h7ff;
    last_calp_up_b = 5'h1f;
    last_calp_down = 5'h00;
  end

  always @(drvp_b or calp_up_b or calp_down) begin
    real moved_at, margin;
    bit  lsb_moved;
    moved_at = $realtime;
    #0.1;
    lsb_moved = (drvp_b[4:0] !== last_drvp_b[4:0]) || (drvp_b[10] !== last_drvp_b[10]) ||
                (calp_up_b !== last_calp_up_b) || (calp_down !== last_calp_down);
    if (rst_n && !top_held) begin
      floating_moves++;
      margin = moved_at - top_open_time;
      if (lsb_moved && !lsb_held && moved_at - lsb_open_time < margin)
        margin = moved_at - lsb_open_time;
      if (margin < min_margin) min_margin = margin;
      if (margin < HALF - 0.5)
        fail($sformatf("plate moved %0.1f ns after its node was released", margin));
    end
    last_drvp_b = drvp_b;
    last_calp_up_b = calp_up_b;
    last_calp_down = calp_down;
  end

  // Reset and start-up trim, returning the clocks from the first trim edge to cal_done
  task automatic start_up(input real bridge_error, input real offset, output int trim_clocks);
    model.bridge_error = bridge_error;
    model.offset = offset;
    model.vin = 0.0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    if (!(sample && hold && !iso && !cm && !latch && lsbp_up_b && !lsbp_down &&
          calp_up_b == 5'h1f && calp_down == 5'h00 && drvp_b == ~{1'b0, 10'b10_0000_0000}))
      fail("reset state is not the safe tracking state");
    @(negedge clk);
    #100 rst_n = 1'b1;
    trim_clocks = 0;
    @(posedge clk);
    while (!cal_done && trim_clocks < 40) begin
      @(posedge clk);
      trim_clocks++;
      #1;
    end
  endtask

  // R2: pass A finds E - Vos, pass B E + Vos
  task automatic check_trim(input real bridge_error, input real offset);
    int  trim_clocks;
    real expected_a, expected_b, mean, expected_mean;
    start_up(bridge_error, offset, trim_clocks);
    expected_a = PREBIAS + (bridge_error - offset) / CAL_STEP;
    expected_b = PREBIAS + (bridge_error + offset) / CAL_STEP;
    mean = (int'(cal_a) + int'(cal_b)) / 2.0 + 0.5;
    expected_mean = PREBIAS + bridge_error / CAL_STEP;
    $display("E = %5.2f  Vos = %5.2f  cal_a = %2d (%5.2f)  cal_b = %2d (%5.2f)  trim = %2d  clocks = %0d",
             bridge_error, offset, cal_a, expected_a, cal_b, expected_b, trim, trim_clocks);
    if (trim_clocks != 14) fail($sformatf("trim took %0d clocks", trim_clocks));
    if (cal_a - expected_a > 1.0 || expected_a - cal_a > 1.0) fail("cal_a off its null");
    if (cal_b - expected_b > 1.0 || expected_b - cal_b > 1.0) fail("cal_b off its null");
    if (mean - expected_mean > 1.0 || expected_mean - mean > 1.0) fail("code mean does not track E");
    if (trim !== trim_word({1'b0, cal_a} + {1'b0, cal_b})) fail("trim is not the table entry");
  endtask

  function automatic int ideal_code(input real vin);
    int code;
    code = 511 + $rtoi(vin);
    if (vin > $rtoi(vin)) code++;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  // Conversions right after a trim, with cal capacitor hand-over (R8)
  task automatic check_conversions(input real offset);
    int  expected;
    real inputs [12] = '{0.0, 0.5, -0.5, 511.5, -511.5, 600.0, -600.0, 100.5, -257.5, 31.5,
                         -32.5, 255.5};
    int  clocks;
    model.vin = inputs[0];
    @(posedge clk) #1;
    if (!(lsbp_down && calp_up_b == 5'h1f && calp_down == 5'h1f))
      fail("cal capacitors not parked at the kept level under the LSB-node reset");
    @(posedge clk) #1;
    if (!(lsbp_down && calp_up_b == 5'h1f && calp_down == ~trim))
      fail("removed cal capacitors not floated under the LSB-node reset");
    clocks = 0;
    for (int n = 0; n < 12; n++) begin
      while (!valid) begin
        @(posedge clk) #1;
        clocks++;
      end
      if (n > 0 && clocks != 16) fail($sformatf("valid after %0d clocks", clocks));
      expected = model.exact_code();
      if (data !== expected)
        fail($sformatf("vin %0.1f LSB gave code %0d, the model's %0d", inputs[n], data, expected));
      if (offset == 0.0 && expected != ideal_code(inputs[n]))
        fail($sformatf("vin %0.1f LSB: model code %0d, ideal %0d", inputs[n], expected,
                       ideal_code(inputs[n])));
      if (calp_up_b != 5'h1f || calp_down != ~trim) fail("cal capacitor state changed");
      if (n < 11) model.vin = inputs[n + 1];
      @(posedge clk) #1;
      clocks = 1;
      if (valid) fail("valid longer than one clock");

      // F1: every conversion drives the removed plates again at clock 0 and floats them at
      // clock 1, both while the LSB-node reset holds the node
      if (!(lsbp_down && calp_up_b == 5'h1f && calp_down == 5'h1f)) begin
        fail("cal capacitors not driven again at clock 0");
      end else begin
        redrives++;
      end
      @(posedge clk) #1;
      clocks++;
      if (!(lsbp_down && calp_up_b == 5'h1f && calp_down == ~trim))
        fail("removed cal capacitors not floated again at clock 1");
    end
  endtask

  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    check_trim(-3.0, 1.0);
    check_conversions(1.0);
    check_trim(-3.0, -1.0);
    check_trim(-3.0, 0.0);
    check_conversions(0.0);
    check_trim(-2.0, 0.5);
    check_trim(-4.0, -0.75);
    check_trim(-1.5, 1.2);
    check_trim(-3.3, 0.37);
    check_trim(-5.0, 0.6);
    check_trim(-0.5, -0.8);

    if (floating_moves < 100) fail("plate-move check saw too few moves");
    if (redrives != 24) fail($sformatf("%0d conversions drove the cal plates again, not 24", redrives));
    $display("redrives = %0d", redrives);
    $display("edge_checks = %0d", edge_checks);
    $display("floating_moves = %0d", floating_moves);
    $display("r7_min_margin_ns = %0.1f", min_margin);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
