// Self-checking testbench of the sequencer around the real-number model of the analog part
`timescale 1ns/10ps

module sar_sequencer_tb;

  localparam real PERIOD = 625.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real LSB_V = 1.5625e-3;

  `include "trim_table.svh"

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

  string parameters;
  int    codes_checked = 0;
  int    resets_checked = 0;

  // Reset and start-up trim on the model's nominal die with a bridge error and offset added,
  // returning the clocks from the first trim edge to cal_done
  task automatic start_up(input real bridge_extra, input real offset_lsb, output int trim_clocks);
    model.bridge_extra_lsb = bridge_extra;
    model.offset_extra_v = offset_lsb * LSB_V;
    model.draw_die(0);
    model.dc_v = 0.0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check_reset_state();
    @(negedge clk);
    #100 rst_n = 1'b1;
    wait_trim(trim_clocks);
  endtask

  task automatic check_reset_state();
    if (!(!sample && hold && !iso && !cm && !latch && lsbp_up_b && !lsbp_down &&
          calp_up_b == 5'h1f && calp_down == 5'h00 && drvp_b == ~{1'b0, 10'b10_0000_0000} &&
          !valid && !cal_done && data == 10'd0 && trim == 5'd0))
      fail("reset state is not the safe held state");
  endtask

  task automatic wait_trim(output int trim_clocks);
    trim_clocks = 0;
    @(posedge clk);
    while (!cal_done && trim_clocks < 40) begin
      @(posedge clk);
      trim_clocks++;
      #1;
    end
    if (trim_clocks != 14) fail($sformatf("trim took %0d clocks", trim_clocks));
  endtask

  // R2: the passes see the offset with opposite signs, so the sum of the two codes follows the
  // bridge error alone and the trim leaves the die's own bridge error small. With the trip point
  // at +Vos, pass A's code rises with Vos and pass B's falls.
  task automatic check_trim(input real bridge_extra, input real offset_lsb);
    int  trim_clocks;
    int  a_plus, b_plus, a_minus, b_minus;
    real untrimmed, residual;
    start_up(bridge_extra, offset_lsb, trim_clocks);
    a_plus = cal_a;
    b_plus = cal_b;
    untrimmed = model.bridge_error_lsb(5'd0);
    residual = model.bridge_error_lsb(trim);
    if (trim !== trim_word({1'b0, cal_a} + {1'b0, cal_b})) fail("trim is not the table entry");
    start_up(bridge_extra, -offset_lsb, trim_clocks);
    a_minus = cal_a;
    b_minus = cal_b;
    $display("E added %5.2f  Vos %5.2f LSB  cal_a %2d/%2d  cal_b %2d/%2d  E at search %6.3f  trim %2d  residual %6.3f LSB",
             bridge_extra, offset_lsb, a_plus, a_minus, b_plus, b_minus, untrimmed, trim, residual);
    if (a_plus == 0 || a_plus == 31 || b_plus == 0 || b_plus == 31 || a_minus == 0 || a_minus == 31 ||
        b_minus == 0 || b_minus == 31)
      fail("a search ran into the end of the cal window");
    if (a_plus + b_plus - a_minus - b_minus > 1 || a_minus + b_minus - a_plus - b_plus > 1)
      fail("code sum moves with the offset");
    if (offset_lsb >= 1.0 && !(a_plus > a_minus && b_plus < b_minus))
      fail("pass codes do not move apart with the offset in opposite senses");
    if (residual > 0.5 || residual < -0.5) fail($sformatf("residual bridge error %0.3f LSB", residual));
  endtask

  // Conversions right after a trim, with the cal capacitor hand-over (R8)
  task automatic hand_over();
    @(posedge clk) #1;
    if (!(lsbp_down && calp_up_b == 5'h1f && calp_down == 5'h1f))
      fail("cal capacitors not parked at the kept level under the LSB-node reset");
    @(posedge clk) #1;
    if (!(lsbp_down && calp_up_b == 5'h1f && calp_down == ~trim))
      fail("removed cal capacitors not floated under the LSB-node reset");
  endtask

  // One conversion of vin after the present one, back to back: valid 16 clocks apart, one
  // clock wide, and the removed cal plates driven again at clock 0 and floated at clock 1 (F1)
  task automatic convert(input real vin, output int code);
    int clocks;
    clocks = 0;
    while (!valid) begin
      @(posedge clk) #1;
      clocks++;
    end
    model.dc_v = vin;
    @(posedge clk) #1;
    if (valid) fail("valid longer than one clock");
    if (!(lsbp_down && calp_up_b == 5'h1f && calp_down == 5'h1f)) fail("cal capacitors not driven again at clock 0");
    else redrives++;
    @(posedge clk) #1;
    if (!(lsbp_down && calp_up_b == 5'h1f && calp_down == ~trim)) fail("removed cal capacitors not floated again at clock 1");
    clocks = 2;
    while (!valid) begin
      @(posedge clk) #1;
      clocks++;
    end
    if (clocks != 16) fail($sformatf("valid after %0d clocks", clocks));
    code = data;
  endtask

  // Input at the middle of every code of the exact search on the trimmed die
  real transition [1025];

  task automatic find_transitions();
    real low, high, middle;
    model.prepare_exact(trim);
    for (int c = 1; c < 1024; c++) begin
      low = -1.0;
      high = 1.0;
      repeat (40) begin
        middle = (low + high) / 2.0;
        if (model.exact_code(middle) >= c) high = middle;
        else low = middle;
      end
      transition[c] = high;
    end
    transition[0] = 2.0 * transition[1] - transition[2];
    transition[1024] = 2.0 * transition[1023] - transition[1022];
  endtask

  task automatic check_every_code();
    int code, misses;
    find_transitions();
    misses = 0;
    for (int c = 0; c < 1024; c++) begin
      convert((transition[c] + transition[c + 1]) / 2.0, code);
      codes_checked++;
      if (code != c) begin
        misses++;
        if (misses <= 5) fail($sformatf("code %0d converted as %0d", c, code));
      end
    end
    if (misses > 5) fail($sformatf("%0d codes missed in all", misses));
  endtask

  // Reset in the middle of a trim and of a conversion: outputs safe at once, then a full trim
  // that gives the same result as an uninterrupted one
  task automatic check_reset_during(input int clocks_after_release, input string phase);
    int  trim_clocks, clean_a, clean_b, clean_trim, code;
    start_up(-0.3, 0.8, trim_clocks);
    clean_a = cal_a;
    clean_b = cal_b;
    clean_trim = trim;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #100 rst_n = 1'b1;
    repeat (clocks_after_release) @(posedge clk);
    #200 rst_n = 1'b0;
    #1 check_reset_state();
    repeat (2) @(posedge clk);
    @(negedge clk);
    #100 rst_n = 1'b1;
    wait_trim(trim_clocks);
    if (cal_a != clean_a || cal_b != clean_b || trim != clean_trim)
      fail($sformatf("trim after a reset during %s differs: %0d %0d %0d against %0d %0d %0d",
                     phase, cal_a, cal_b, trim, clean_a, clean_b, clean_trim));
    hand_over();
    model.prepare_exact(trim);
    convert(0.1, code);
    convert(0.1, code);
    if (code != model.exact_code(0.1)) fail($sformatf("conversion after a reset during %s gave %0d, exact %0d",
                                                      phase, code, model.exact_code(0.1)));
    resets_checked++;
  endtask

  // Activity windows for the power figures. Each window is 128 clocks long and starts a quarter
  // clock before a rising edge, so it holds exactly 128 rising and 128 falling edges and no edge
  // sits on its ends. Icarus takes one dump file a run, so a run dumps one window and stops.
  int sample_rises = 0, valid_rises = 0, latch_rises = 0;

  always @(posedge sample) sample_rises++;
  always @(posedge valid) valid_rises++;
  always @(posedge latch) latch_rises++;

  task automatic dump_window(input string file, input int samples, input int strobes);
    real first, last;
    int  sample_start, valid_start, latch_start;
    sample_start = sample_rises;
    valid_start = valid_rises;
    latch_start = latch_rises;
    first = $realtime;
    $dumpfile(file);
    $dumpvars(0, dut);
    #(128 * PERIOD);
    last = $realtime;
    $dumpflush;
    if (sample_rises - sample_start != samples || valid_rises - valid_start != samples ||
        latch_rises - latch_start != strobes)
      fail($sformatf("window holds %0d samples, %0d valid pulses and %0d strobes",
                     sample_rises - sample_start, valid_rises - valid_start, latch_rises - latch_start));
    $display("vcd_file = %s", file);
    $display("vcd_first_ns = %0.2f", first);
    $display("vcd_last_ns = %0.2f", last);
  endtask

  // 8 whole conversions back to back, from a quarter clock before clock 0 of the third
  // conversion after the trim
  task automatic window_back_to_back(input string file);
    int trim_clocks;
    start = 1'b1;
    start_up(0.0, 0.0, trim_clocks);
    repeat (2) @(posedge valid);
    #(0.75 * PERIOD);
    dump_window(file, 8, 80);
  endtask

  // 128 idle clocks with start low, after one conversion and two idle clocks
  task automatic window_idle(input string file);
    int trim_clocks;
    start = 1'b1;
    start_up(0.0, 0.0, trim_clocks);
    @(negedge clk) start = 1'b0;
    @(posedge valid);
    repeat (2) @(posedge clk);
    #(0.75 * PERIOD);
    dump_window(file, 0, 0);
  endtask

  initial begin
    int    trim_clocks, code;
    string back_to_back_file, idle_file;
    bit    back_to_back_window, idle_window;
    if (!$value$plusargs("parameters=%s", parameters)) parameters = "tests/cases/model_die_tt.txt";
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    model.load(parameters);

    back_to_back_window = $value$plusargs("vcd_back_to_back=%s", back_to_back_file);
    idle_window = $value$plusargs("vcd_idle=%s", idle_file);
    if (back_to_back_window && idle_window) $fatal(1, "sar_sequencer_tb: one VCD window a run");
    if (back_to_back_window || idle_window) begin
      fork
        begin
          #(1000 * PERIOD);
          $fatal(1, "sar_sequencer_tb: the window did not end within 1000 clocks");
        end
      join_none
      if (back_to_back_window) window_back_to_back(back_to_back_file);
      else window_idle(idle_file);
      $display("failures = %0d", failures);
      $finish;
    end

    // trims with bridge errors and offsets of both signs
    check_trim(0.0, 1.0);
    check_trim(0.0, 2.5);
    check_trim(-1.0, 0.5);
    check_trim(1.0, 1.5);
    check_trim(-2.0, 1.0);
    check_trim(2.0, 0.0);
    check_trim(0.5, 3.0);

    // every code, back to back, on a trimmed die with an offset
    start_up(0.4, -1.3, trim_clocks);
    hand_over();
    check_every_code();

    // reset in pass A, in pass B, and in the middle of the third conversion
    check_reset_during(3, "pass A");
    check_reset_during(10, "pass B");
    check_reset_during(15 + 16 * 2 + 8, "a conversion");

    if (floating_moves < 100) fail("plate-move check saw too few moves");
    if (redrives < 1000) fail($sformatf("only %0d conversions checked for the cal plate re-drive", redrives));
    if (model.shorted_tristates != 0) fail($sformatf("model saw %0d tristate pairs on together", model.shorted_tristates));
    $display("codes_checked = %0d", codes_checked);
    $display("resets_checked = %0d", resets_checked);
    $display("redrives = %0d", redrives);
    $display("edge_checks = %0d", edge_checks);
    $display("floating_moves = %0d", floating_moves);
    $display("r7_min_margin_ns = %0.1f", min_margin);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
