// Start-up bridge trim and SAR conversion on request for the badger-trim ADC.
// After reset two 7-clock passes of opposite swap polarity search the cal DAC on the same
// comparator, and the trim word is looked up from the sum of the two codes. After the trim each
// request on start runs one 16-clock conversion, whose result is loaded into data with a one-clock
// valid, and between conversions the sequencer idles with everything behind a closed clock gate.
// Every output is a flop, a gate of signals that never change on the same edge, or the
// inverse or mirror of such an output, so no output can glitch. The one exception is the
// comparator strobe, the root clock low gated by latch_enable, a decode that settles while the
// clock is high.
//
// No state is held twice: the code lives in the drive register (drvp_b = ~{1'b0, code}), which
// holds the trim pattern during the trim, the search code is read back from the cal drive,
// cal_done is the mode flag, and idle is clock 0 with sample off. Registers that sit still for
// most of a sample run on clocks gated by the kit's clock-gating cell, each enabled only before
// the edges that can change it, and the root gate stops all of them in idle.
//
//   | clock  | registers (f: on its falling edge)               | rising edges that pass, after     |
//   |--------|--------------------------------------------------|-----------------------------------|
//   | clk    | root gate                                        | every clock                       |
//   | root   | request, request_held (latch), count, the five   | every clock but idle, and in idle |
//   |        | gates below, the strobe gate                     | those with start or request high  |
//   | switch | sample, iso_rise, track_reset, valid, hold_fall (f) | k = 3, 4, 14, 15, idle with request, pre-trim, trim 4, 5, 14, hand-over |
//   | trim   | converting (cal_done), precharge_a, precharge_b, | pre-trim, trim 1, 7, 8, 14        |
//   |        | cal_a, cal_b, trim, precharge_fall (f)           |                                   |
//   | drive  | drvp_b[9:0]                                      | k = 5..15, pre-trim, trim 1, 8, hand-over |
//   | cal    | calp_up_b, calp_down, drvp_b[10]                 | k = 15, 0, pre-trim, every trim clock, hand-over |
//   | data   | data                                             | k = 14                            |
//
// Here k is the clock of a conversion and trim n the clock after reset, as in the tables
// below, and pre-trim is the clock between reset and trim 1. Every gate also passes while rst_n
// is low. A falling-edge register sees the falling edge that follows each rising edge passed.
//
// Requests. start is captured at every rising edge of clk into request, and a conversion begins
// (clock 0, sample on) at the edge after the one that captured start high. From that capturing
// edge the sampling edge comes 5 clocks later and valid rises 16 clocks later. In idle the root
// gate passes only the edges at which start is high, which are the only ones that can change
// request there, so the ungated clock drives the root gate alone and needs no clock tree.
//
//   | start captured high at the edge that begins     | effect                                      |
//   |-------------------------------------------------|---------------------------------------------|
//   | an idle clock                                   | clock 0 begins at the next edge             |
//   | trim clock 1 to 14 or the hand-over             | kept, clock 0 begins right after the hand-over |
//   | clock 0 to 14 of a conversion                   | ignored: the conversion is neither cut short nor queued |
//   | clock 15 of a conversion                        | the next conversion follows back to back    |
//
// With start held high the conversions follow every 16 clocks from the hand-over on.
//
// Idle is clock 0 of a conversion with sample off, and the counter stays at 0 until the edge that
// turns sample on. So in idle hold is on, iso and cm are off, the strobe is still, the DAC is at
// mid code, every cal plate is driven at its kept level and the LSB nodes are held in reset, and a
// conversion from idle runs clocks 0 to 15 exactly as a back-to-back one.
//
// Conversion, clock k of 16 (r = rising edge that starts clock k, f = falling edge inside it)
//
//   | k     | edge | event                                                        |
//   |-------|------|--------------------------------------------------------------|
//   | 0     | r    | sample on, D to mid code, LSB-node reset on, valid off       |
//   | 0..3  |      | tracking with hold on and iso off                            |
//   | 4     | r    | sample and LSB-node reset off (sampling edge)                |
//   | 4     | f    | hold off                                                     |
//   | 5     | r    | iso on                                                       |
//   | 5..14 | f    | latch high for bit 14-k (bit 9 at k = 5, bit 0 at k = 14)    |
//   | 6..14 | r    | bit 15-k resolved, next trial bit set                        |
//   | 15    | r    | bit 0 resolved into data, valid on, D back to mid code       |
//   | 15    | f    | iso off, hold on                                             |
//
// In every conversion each cal capacitor is driven to the kept level at k = 0 (and in idle), and
// those with a trim bit set are floated again at k = 1, both under the LSB-node reset. A floated
// plate leaks through its off tristate (about 14 pA at ff_hot), so it must never float for longer
// than one conversion.
//
// Trim, clocks 1 to 14 after reset (pass A 1..7, pass B 8..14), then one hand-over clock
//
//   | clock in pass | edge | event                                                 |
//   |---------------|------|-------------------------------------------------------|
//   | 1             | r    | cm, iso, LSB-node reset on, sample, hold off, pre-bias |
//   | 1             | f    | cm and LSB-node reset off                             |
//   | 2             | r    | b5 and the LSB side (b4..b0, Ct) swap                 |
//   | 3             | r    | cal code to mid, search starts                        |
//   | 3..7          | f    | latch high for cal bit 7-n (n = clock in pass)        |
//   | hand-over     | r    | trim loaded, cal_done on                              |
//   | hand-over     | f    | iso off, hold on, conversion or idle from the next rising edge |

module sar_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        comp,

  output logic        sample,
  output logic        sample_b,
  output logic        cm,
  output logic        cm_b,
  output logic        iso,
  output logic        iso_b,
  output logic        hold,
  output logic        hold_b,
  output logic        latch,
  output logic [10:0] drvp_b,
  output logic [10:0] drvn_b,
  output logic [4:0]  calp_up_b,
  output logic [4:0]  calp_down,
  output logic [4:0]  caln_up_b,
  output logic [4:0]  caln_down,
  output logic        lsbp_up_b,
  output logic        lsbp_down,
  output logic        lsbn_up_b,
  output logic        lsbn_down,
  output logic [9:0]  data,
  output logic        valid,
  output logic        cal_done,
  output logic [4:0]  trim,
  output logic [4:0]  cal_a,
  output logic [4:0]  cal_b
);

  `include "trim_table.svh"

  localparam logic [9:0] MID_CODE   = 10'b10_0000_0000;
  localparam logic [4:0] CAL_MID    = 5'b10000;
  localparam logic [3:0] LAST_COUNT = 4'd15;

  // Sequence state. Count 15 before the trim is the pre-trim clock after reset, and count 15
  // after it the hand-over clock or clock 15 of a conversion.
  logic       converting, converting_next;
  logic [3:0] count, count_next;
  logic       pre_trim, trimming, handing_over, idle, idle_next;
  logic       request, request_held;

  assign pre_trim     = !converting && count == LAST_COUNT;
  assign trimming     = !converting && count != LAST_COUNT;
  assign handing_over = !converting && count == 4'd13;
  assign idle         = converting && count == 4'd0 && !sample;

  assign converting_next = converting || handing_over;
  assign count_next      = handing_over ? LAST_COUNT : idle ? 4'd0 : count + 4'd1;
  assign idle_next       = converting_next && count_next == 4'd0 && !request_held;

  // Trim pass decode
  logic       pass_b, pass_b_next;
  logic [3:0] step, step_next;

  assign pass_b      = count >= 4'd7;
  assign step        = pass_b ? count - 4'd7 : count;
  assign pass_b_next = count_next >= 4'd7;
  assign step_next   = pass_b_next ? count_next - 4'd7 : count_next;

  // Gated clocks. Each enable names the clocks whose closing edge can change its group, and the
  // root gate closes only in idle with start and request low. Every gate is also open while reset
  // is asserted, so that a simulator that never sees rst_n fall (Verilator at time zero in
  // d_cosim) still resets each register at the first clock edge.
  logic root_enable, switch_enable, trim_enable, drive_enable, cal_enable, data_enable;
  logic root_clk, switch_clk, trim_clk, drive_clk, cal_clk, data_clk;

  assign root_enable   = !rst_n || !idle || start || request;
  assign switch_enable = !rst_n || handing_over || (idle && request) ||
                         count == 4'd3 || count == 4'd4 || count == 4'd14 || count == 4'd15;
  assign trim_enable   = !rst_n || (!converting && (count == 4'd15 || count == 4'd0 ||
                                                    count == 4'd6 || count == 4'd7 || count == 4'd13));
  assign drive_enable  = !rst_n || (converting ? count >= 4'd5 :
                                    count == 4'd15 || count == 4'd0 || count == 4'd7);
  assign cal_enable    = !rst_n || !converting || count == 4'd15 || (count == 4'd0 && !idle);
  assign data_enable   = !rst_n || (converting && count == 4'd14);

  clock_gate root_gate   (.clk(clk),      .enable(root_enable),   .gated_clk(root_clk));
  clock_gate switch_gate (.clk(root_clk), .enable(switch_enable), .gated_clk(switch_clk));
  clock_gate trim_gate   (.clk(root_clk), .enable(trim_enable),   .gated_clk(trim_clk));
  clock_gate drive_gate  (.clk(root_clk), .enable(drive_enable),  .gated_clk(drive_clk));
  clock_gate cal_gate    (.clk(root_clk), .enable(cal_enable),    .gated_clk(cal_clk));
  clock_gate data_gate   (.clk(root_clk), .enable(data_enable),   .gated_clk(data_clk));

  // Request capture. A request seen before the trim ends is kept until the hand-over.
  always_ff @(posedge root_clk or negedge rst_n) begin
    if (!rst_n)
      request <= 1'b0;
    else
      request <= start || (request && !converting);
  end

  // The switch group reads the request through a latch that is shut while the root clock is high.
  // Its clock passes one more gate than the flop's, and read straight from the flop the request
  // raced its own next value (0.07 ns of hold slack at the fast corner and a missed conversion in
  // the gate-level run, with the flop still on clk).
  always_latch
    if (!root_clk) request_held = request;

  // Cal search. During the search the cal drive holds the code, inverted in pass A.
  logic [4:0] cal_code, cal_trial, cal_resolved, cal_drive;
  logic [4:0] cal_a_next, cal_b_next, trim_next;

  assign cal_code  = pass_b ? calp_down : ~calp_down;
  assign cal_trial = CAL_MID >> (step - 4'd2);

  // Pass B clears the trial bit on comp = 0, the mirror of pass A.
  assign cal_resolved = (comp ^ pass_b) ? cal_code & ~cal_trial : cal_code;

  always_comb begin
    if (step_next < 4'd2)
      cal_drive = PREBIAS;
    else if (step_next == 4'd2)
      cal_drive = CAL_MID;
    else
      cal_drive = cal_resolved | (cal_trial >> 1);
  end

  // Search results and trim word. The table sees pass B's code only in the last trim clock,
  // so that it stays still for the rest of the time.
  logic [4:0] table_code;

  assign table_code = handing_over ? cal_resolved : 5'd0;

  always_comb begin
    cal_a_next = cal_a;
    cal_b_next = cal_b;
    trim_next  = trim;
    if (trimming && count == 4'd6)
      cal_a_next = cal_resolved;
    if (handing_over) begin
      cal_b_next = cal_resolved;
      trim_next  = trim_word({1'b0, cal_a} + {1'b0, table_code});
    end
  end

  // Conversion search on the code held in the drive register
  logic [9:0] code, code_resolved;
  logic [3:0] bit_index;

  assign code          = ~drvp_b[9:0];
  assign bit_index     = 4'd14 - count;
  assign code_resolved = comp ? code & ~(10'd1 << bit_index) : code;

  // Driver controls for the clock that starts at this edge
  logic        lsb_side_high;
  logic [10:0] drvp_b_next;
  logic [4:0]  calp_up_b_next, calp_down_next;

  always_comb begin
    // Pass A pre-charges the LSB side high and b5 low, pass B the reverse.
    lsb_side_high = pass_b_next == (step_next != 4'd0);

    drvp_b_next    = drvp_b;
    calp_up_b_next = calp_up_b;
    calp_down_next = calp_down;
    if (!converting_next) begin
      drvp_b_next    = ~{lsb_side_high, MID_CODE[9:6], ~lsb_side_high, {5{lsb_side_high}}};
      calp_up_b_next = pass_b_next ? cal_drive : ~cal_drive;
      calp_down_next = calp_up_b_next;
    end else if (!handing_over) begin
      // Return to mid code at clock 14 while the LSB node still floats, so that it comes back
      // to its sampled level by charge conservation before the reset closes on it a clock later.
      if (count >= 4'd5 && count <= 4'd13)
        drvp_b_next = ~{1'b0, code_resolved | (10'd1 << (bit_index - 4'd1))};
      else
        drvp_b_next = ~{1'b0, MID_CODE};
      calp_up_b_next = 5'b11111;
      calp_down_next = count_next == 4'd0 ? 5'b11111 : ~trim;
    end
  end

  // Switch controls for the clock that starts at this edge
  logic sample_next, track_reset_next, iso_next, valid_next, iso_rise;
  logic precharge_a, precharge_a_next, precharge_b, precharge_b_next;
  logic track_reset, hold_fall, precharge_fall, latch_enable;

  assign track_reset_next = converting_next && count_next <= 4'd3;
  assign sample_next      = track_reset_next && !idle_next;
  assign iso_next         = !converting_next || count_next >= 4'd5;
  assign valid_next       = converting && count == 4'd14;
  assign precharge_a_next = pre_trim;
  assign precharge_b_next = trimming && count == 4'd6;

  // Root clock
  always_ff @(posedge root_clk or negedge rst_n) begin
    if (!rst_n)
      count <= LAST_COUNT;
    else
      count <= count_next;
  end

  // Switch clock. Sample is off in reset, because the input gate's bootstrapped nodes float
  // while it is on and must never float for longer than a conversion.
  always_ff @(posedge switch_clk or negedge rst_n) begin
    if (!rst_n) begin
      sample      <= 1'b0;
      iso_rise    <= 1'b0;
      track_reset <= 1'b0;
      valid       <= 1'b0;
    end else begin
      sample      <= sample_next;
      iso_rise    <= iso_next;
      track_reset <= track_reset_next;
      valid       <= valid_next;
    end
  end

  // Trim clock
  always_ff @(posedge trim_clk or negedge rst_n) begin
    if (!rst_n) begin
      converting  <= 1'b0;
      precharge_a <= 1'b0;
      precharge_b <= 1'b0;
      cal_a       <= 5'd0;
      cal_b       <= 5'd0;
      trim        <= 5'd0;
    end else begin
      converting  <= converting_next;
      precharge_a <= precharge_a_next;
      precharge_b <= precharge_b_next;
      cal_a       <= cal_a_next;
      cal_b       <= cal_b_next;
      trim        <= trim_next;
    end
  end

  // Drive clock
  logic [9:0] bits_b;
  logic       term_b;

  always_ff @(posedge drive_clk or negedge rst_n) begin
    if (!rst_n)
      bits_b <= ~MID_CODE;
    else
      bits_b <= drvp_b_next[9:0];
  end

  // Cal clock
  always_ff @(posedge cal_clk or negedge rst_n) begin
    if (!rst_n) begin
      term_b    <= 1'b1;
      calp_up_b <= 5'b11111;
      calp_down <= 5'b00000;
    end else begin
      term_b    <= drvp_b_next[10];
      calp_up_b <= calp_up_b_next;
      calp_down <= calp_down_next;
    end
  end

  // Data clock
  always_ff @(posedge data_clk or negedge rst_n) begin
    if (!rst_n)
      data <= 10'd0;
    else
      data <= ~code_resolved;
  end

  // Falling-edge halves of hold, cm and the trim LSB-node reset
  always_ff @(negedge switch_clk or negedge rst_n) begin
    if (!rst_n)
      hold_fall <= 1'b1;
    else
      hold_fall <= count == LAST_COUNT || (converting && count <= 4'd3);
  end

  always_ff @(negedge trim_clk or negedge rst_n) begin
    if (!rst_n)
      precharge_fall <= 1'b1;
    else
      precharge_fall <= !(precharge_a || precharge_b);
  end

  // The strobe is a gated clock, so its enable is a decode of rising-edge registers that
  // settles while the clock is high. In synthesis it is one kit cell, which the constraints name.
  // It hangs off the root clock, so it sees no clock in idle.
  assign latch_enable = (trimming && step >= 4'd2) ||
                        (converting && count >= 4'd5 && count <= 4'd14);

`ifdef SYNTHESIS
  sg13g2_nor2b_1 latch_gate (
    .A   (root_clk),
    .B_N (latch_enable),
    .Y   (latch)
  );
`else
  assign latch = latch_enable & ~root_clk;
`endif

  // In conversion iso stays on until hold closes at the falling edge of clock 15, so that the
  // comparator node follows the top plate while the DAC returns to mid code. Left floating, the
  // b9 units behind iso kicked it about 0.65 V past the rails. Hold opens with iso in the trim
  // and is always off while iso is on.
  assign iso       = iso_rise & ~(hold_fall & converting);
  assign hold      = hold_fall & ~iso;
  assign cm        = (precharge_a | precharge_b) & precharge_fall;
  assign lsbp_up_b = ~(precharge_a & precharge_fall);
  assign lsbp_down = (precharge_b & precharge_fall) | track_reset;
  assign cal_done  = converting;
  assign drvp_b    = {term_b, bits_b};

  // Complements and tristate mirrors
  assign sample_b  = ~sample;
  assign cm_b      = ~cm;
  assign iso_b     = ~iso;
  assign hold_b    = ~hold;
  assign drvn_b    = ~drvp_b;
  assign caln_up_b = ~calp_down;
  assign caln_down = ~calp_up_b;
  assign lsbn_up_b = ~lsbp_down;
  assign lsbn_down = ~lsbp_up_b;

endmodule
