// Conversion on request and idle: the sequencer's start input around the real-number model
`timescale 1ns/10ps

module sar_sequencer_request_tb;

  localparam real PERIOD = 625.0;
  localparam real HALF = PERIOD / 2.0;
  localparam logic [10:0] MID_DRIVE_B = ~{1'b0, 10'b10_0000_0000};
  localparam int INPUTS = 16;
  localparam int SEED = 12;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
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

  wire [81:0] outputs = {cal_b, cal_a, trim, cal_done, valid, data, lsbn_down, lsbn_up_b, lsbp_down,
                         lsbp_up_b, caln_down, caln_up_b, calp_down, calp_up_b, drvn_b, drvp_b, latch,
                         hold_b, hold, iso_b, iso, cm_b, cm, sample_b, sample};

  // Clock, which can be stopped at either level
  bit clock_stopped = 1'b0;
  bit stop_level = 1'b0;

  always #(HALF) if (!clock_stopped || clk != stop_level) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Edges of every gated clock and of the strobe
  int root_edges = 0, group_edges = 0, latch_edges = 0;

  always @(posedge dut.root_clk) root_edges++;
  always @(posedge dut.switch_clk or posedge dut.trim_clk or posedge dut.drive_clk or
           posedge dut.cal_clk or posedge dut.data_clk)
    group_edges++;
  always @(posedge latch) latch_edges++;

  // Expected sequence, from the clock edges and the start levels they capture alone. Edge n after
  // the reset is released begins trim clock n (n = 1..14) or the hand-over (n = 15).
  localparam int RESET = -3, TRIM = -2, IDLE = -1, HAND_OVER = 16;

  int  phase = RESET;
  int  trim_edges = 0;
  bit  pending = 1'b0;
  bit  captured = 1'b0;
  int  conversions = 0, idle_clocks = 0, idle_starts = 0;
  bit  started_from_idle = 1'b0;
  int  last_root = 0, last_group = 0, last_latch = 0;
  logic [4:0] kept_trim, first_trim;
  bit  trimmed = 1'b0;

  always @(negedge rst_n) phase = RESET;

  always @(posedge clk) begin
    int  previous;
    bit  taken;
    taken = start;
    previous = phase;
    if (!rst_n)
      phase = RESET;
    else
      case (phase)
        RESET: begin
          phase = TRIM;
          trim_edges = 1;
          pending = taken;
        end
        TRIM: begin
          trim_edges++;
          pending = pending | taken;
          if (trim_edges == 15) phase = HAND_OVER;
        end
        HAND_OVER: phase = pending ? 0 : IDLE;
        IDLE, 15: phase = captured ? 0 : IDLE;
        default: phase++;
      endcase
    captured = taken;
    if (phase == 0) begin
      conversions++;
      started_from_idle = previous == IDLE;
      if (started_from_idle) idle_starts++;
    end
    #1;
    check_edge(previous, taken);
  end

  // In idle the root clock may pass only an edge that captures start high, and the group clocks
  // none
  task automatic check_edge(input int previous, input bit taken);
    bit latch_due;
    if (phase == RESET) return;
    if (sample !== (phase >= 0 && phase <= 3)) fail($sformatf("sample %b in phase %0d", sample, phase));
    if (valid !== (phase == 15)) fail($sformatf("valid %b in phase %0d", valid, phase));
    if (cal_done !== (phase >= IDLE)) fail($sformatf("cal_done %b in phase %0d", cal_done, phase));
    if (phase == HAND_OVER) begin
      kept_trim = trim;
      if (trimmed && trim !== first_trim) fail($sformatf("trim %0d after a reset, first %0d", trim, first_trim));
      first_trim = trimmed ? first_trim : trim;
      trimmed = 1'b1;
    end

    // One strobe inside each of clocks 5 to 14 of a conversion, none in idle or the hand-over
    if (previous >= IDLE) begin
      latch_due = previous >= 5 && previous <= 14;
      if (latch_edges - last_latch != int'(latch_due))
        fail($sformatf("%0d strobes in phase %0d", latch_edges - last_latch, previous));
    end

    if (phase == IDLE) begin
      idle_clocks++;
      check_idle_outputs();
      if (previous == IDLE && group_edges != last_group) fail("a group clock ran in idle");
      if (previous == IDLE && !taken && root_edges != last_root) fail("the root clock ran in idle");
    end
    last_root = root_edges;
    last_group = group_edges;
    last_latch = latch_edges;
  endtask

  // Idle: sample off, hold on, iso and cm off, the DAC at mid code, every cal plate driven at its
  // kept level, the LSB nodes in reset and the trim word held
  task automatic check_idle_outputs();
    if (!(!sample && hold && !iso && !cm && !latch && !valid && cal_done))
      fail("switches not in their idle state");
    if (drvp_b !== MID_DRIVE_B) fail("DAC not at mid code in idle");
    for (int i = 0; i < 5; i++) begin
      if (calp_up_b[i] && !calp_down[i]) fail($sformatf("calp[%0d] floats in idle", i));
      if (caln_up_b[i] && !caln_down[i]) fail($sformatf("caln[%0d] floats in idle", i));
    end
    if (calp_up_b !== 5'h1f || calp_down !== 5'h1f) fail("cal plates not at the kept level in idle");
    if (lsbp_up_b && !lsbp_down) fail("lsbp floats in idle");
    if (lsbn_up_b && !lsbn_down) fail("lsbn floats in idle");
    if (!(lsbp_down && lsbp_up_b)) fail("lsbp not at its reset level in idle");
    if (trim !== kept_trim) fail("trim word changed in idle");
  endtask

  // Output sanity after every edge
  always @(clk) begin
    #2;
    if (^outputs === 1'bx)
      fail($sformatf("unknown output %b", outputs));
    for (int i = 0; i < 5; i++)
      if (!calp_up_b[i] && calp_down[i]) fail($sformatf("calp[%0d] driven both ways", i));
    if (!lsbp_up_b && lsbp_down) fail("lsbp driven both ways");
    if (caln_up_b !== ~calp_down || caln_down !== ~calp_up_b) fail("caln is not the mirror of calp");
    if (lsbn_up_b !== ~lsbp_down || lsbn_down !== ~lsbp_up_b) fail("lsbn is not the mirror of lsbp");
    if (drvn_b !== ~drvp_b) fail("drvn_b is not the complement of drvp_b");
    if (sample_b !== ~sample || cm_b !== ~cm || iso_b !== ~iso || hold_b !== ~hold)
      fail("complement output wrong");
    if (hold && iso) fail("hold and iso on together");
    if (latch && clk) fail("latch high while clk is high");
  end

  // Codes by input, first back to back and then from idle. The input index is taken at the
  // sampling edge and the code at valid.
  real inputs [INPUTS];
  int  input_index = -1;
  int  sampled [$];
  int  sampled_from_idle [$];
  int  code_back_to_back [INPUTS];
  int  code_from_idle [INPUTS];
  int  idle_codes_compared = 0, codes_compared = 0;

  always @(negedge sample) if (rst_n) begin
    sampled.push_back(input_index);
    sampled_from_idle.push_back(started_from_idle);
  end

  always @(posedge valid) begin
    int index;
    bit idle_start;
    #1;
    if (sampled.size() == 0) begin
      fail("valid without a sampling edge");
    end else begin
      index = sampled.pop_front();
      idle_start = sampled_from_idle.pop_front();
      if (index >= 0) record_code(index, idle_start, data);
    end
  end

  task automatic record_code(input int index, input bit idle_start, input int code);
    int reference;
    if (idle_start) begin
      if (code_from_idle[index] < 0) code_from_idle[index] = code;
      else if (code != code_from_idle[index])
        fail($sformatf("input %0d from idle gave %0d, earlier %0d", index, code, code_from_idle[index]));
    end else begin
      if (code_back_to_back[index] < 0) code_back_to_back[index] = code;
      else if (code != code_back_to_back[index])
        fail($sformatf("input %0d back to back gave %0d, earlier %0d", index, code, code_back_to_back[index]));
    end
    reference = idle_start ? code_back_to_back[index] : code_from_idle[index];
    if (reference >= 0) begin
      codes_compared++;
      if (idle_start) idle_codes_compared++;
      if (code != reference)
        fail($sformatf("input %0d gave %0d %s, %0d %s", index, code, idle_start ? "from idle" : "back to back",
                       reference, idle_start ? "back to back" : "from idle"));
    end
  endtask

  // Stimulus, changed away from rising edges (mostly at falling edges) so that every rising edge
  // sees it settled
  task automatic set_input(input int index);
    input_index = index;
    model.dc_v = inputs[index];
  endtask

  // start high from now until it has been captured at edges rising edges
  task automatic request(input int edges);
    start = 1'b1;
    repeat (edges) @(negedge clk);
    start = 1'b0;
  endtask

  // Idle with no request on its way, then clocks more falling edges
  task automatic wait_idle(input int clocks);
    while (!(phase == IDLE && !captured && !start)) @(negedge clk);
    repeat (clocks) @(negedge clk);
  endtask

  task automatic reset_and_trim(input bit start_level);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 check_reset_state();
    sampled.delete();
    sampled_from_idle.delete();
    @(negedge clk) start = start_level;
    #100 rst_n = 1'b1;
  endtask

  task automatic check_reset_state();
    if (!(!sample && hold && !iso && !cm && !latch && lsbp_up_b && !lsbp_down &&
          calp_up_b == 5'h1f && calp_down == 5'h00 && drvp_b == MID_DRIVE_B &&
          !valid && !cal_done && data == 10'd0 && trim == 5'd0))
      fail("reset state is not the safe held state");
  endtask

  // A single request from idle: the capturing edge, then sample on, the sampling edge and valid
  real capture_time, sample_on_time, sampling_time, valid_time;
  int  start_to_sample_on, start_to_sampling, start_to_valid;

  task automatic timed_request();
    wait_idle(3);
    start = 1'b1;
    @(posedge clk) capture_time = $realtime;
    @(negedge clk) start = 1'b0;
    @(posedge sample) sample_on_time = $realtime;
    @(negedge sample) sampling_time = $realtime;
    @(posedge valid) valid_time = $realtime;
    start_to_sample_on = $rtoi((sample_on_time - capture_time) / PERIOD + 0.5);
    start_to_sampling = $rtoi((sampling_time - capture_time) / PERIOD + 0.5);
    start_to_valid = $rtoi((valid_time - capture_time) / PERIOD + 0.5);
    if (start_to_sample_on != 1 || start_to_sampling != 5 || start_to_valid != 16)
      fail($sformatf("request timing %0d %0d %0d clocks", start_to_sample_on, start_to_sampling, start_to_valid));
  endtask

  // The clock stopped in idle: no output moves while it is stopped, and it resumes where it was
  task automatic stop_clock(input bit level, input real duration);
    logic [81:0] stopped_outputs;
    wait_idle(2);
    stopped_outputs = outputs;
    stop_level = level;
    clock_stopped = 1'b1;
    #(duration);
    if (outputs !== stopped_outputs) fail("an output moved while the clock was stopped");
    if (clk !== level) fail("clock did not stop at the level asked");
    clock_stopped = 1'b0;
  endtask

  initial begin
    string parameters;
    int    state, gap, burst, index;
    if (!$value$plusargs("parameters=%s", parameters)) parameters = "tests/cases/model_die_tt.txt";
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    model.load(parameters);
    model.draw_die(0);
    model.dc_v = 0.0;
    state = SEED;
    for (int k = 0; k < 8; k++) inputs[k] = -0.7 + 0.2 * k;
    for (int k = 8; k < INPUTS; k++) inputs[k] = $dist_uniform(state, -750000, 750000) / 1.0e6;
    for (int k = 0; k < INPUTS; k++) begin
      code_back_to_back[k] = -1;
      code_from_idle[k] = -1;
    end

    // trim with start low, then idle
    reset_and_trim(1'b0);
    wait_idle(40);

    // single requests, and the timing from the capturing edge
    timed_request();
    $display("start_to_sample_on_clocks = %0d", start_to_sample_on);
    $display("start_to_sampling_edge_clocks = %0d", start_to_sampling);
    $display("start_to_valid_clocks = %0d", start_to_valid);
    foreach (inputs[k]) begin
      wait_idle(1 + k);
      set_input(k);
      request(1);
    end

    // the same inputs back to back, start held high
    wait_idle(5);
    set_input(0);
    start = 1'b1;
    for (int k = 1; k < INPUTS; k++) begin
      @(posedge valid);
      @(negedge clk) set_input(k);
    end
    @(posedge valid);
    @(negedge clk) start = 1'b0;

    // start captured at the edge that begins each clock of a conversion, and at two edges in a row
    for (int k = 0; k <= 15; k++) begin
      wait_idle(2);
      set_input(k);
      request(1);
      while (k > 0 && phase != k - 1) @(negedge clk);
      request(1);
    end
    for (int k = 13; k <= 15; k++) begin
      wait_idle(2);
      request(1);
      while (phase != k - 1) @(negedge clk);
      request(2);
    end

    // seeded random gaps and bursts
    for (int n = 0; n < 300; n++) begin
      gap = $dist_uniform(state, 0, 40);
      burst = $dist_uniform(state, 1, 40);
      index = $dist_uniform(state, 0, INPUTS - 1);
      repeat (gap) @(negedge clk);
      set_input(index);
      request(burst);
    end

    // the clock stopped in idle, low and high, then conversions from there
    stop_clock(1'b0, 50100.0);
    set_input(3);
    request(1);
    stop_clock(1'b1, 20100.0);
    set_input(12);
    request(1);

    // start during the trim: captured at trim clock 3 alone, and at the hand-over edge alone
    wait_idle(4);
    reset_and_trim(1'b0);
    repeat (2) @(negedge clk);
    set_input(5);
    request(1);
    wait_idle(10);
    reset_and_trim(1'b0);
    repeat (14) @(negedge clk);
    set_input(6);
    request(1);
    wait_idle(3);

    // reset during idle, 200 ns into a low phase, and a trim with start held high
    #200;
    reset_and_trim(1'b1);
    repeat (30) @(negedge clk);
    set_input(7);
    repeat (30) @(negedge clk);
    start = 1'b0;
    wait_idle(200);
    set_input(8);
    request(1);
    wait_idle(1);

    if (conversions < 400) fail($sformatf("only %0d conversions", conversions));
    if (idle_clocks < 2000) fail($sformatf("only %0d idle clocks", idle_clocks));
    if (idle_codes_compared < INPUTS) fail($sformatf("only %0d codes from idle compared", idle_codes_compared));
    if (model.shorted_tristates != 0) fail($sformatf("model saw %0d tristate pairs on together", model.shorted_tristates));
    $display("conversions = %0d", conversions);
    $display("conversions_from_idle = %0d", idle_starts);
    $display("idle_clocks = %0d", idle_clocks);
    $display("codes_compared = %0d", codes_compared);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
