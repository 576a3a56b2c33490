// Start-up bridge trim and SAR conversion for the badger-trim ADC.
// After reset two 7-clock passes of opposite swap polarity search the cal DAC on the same
// comparator, and the trim word is looked up from the sum of the two codes. Conversion then
// repeats every 16 clocks, and each result is loaded into data with a one-clock valid.
// Every output is a flop, a gate of signals that never change on the same edge, or the
// inverse or mirror of such an output, so no output can glitch.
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
//   | 15    | r    | bit 0 resolved into data, valid on, iso off, D back to mid code |
//   | 15    | f    | hold on                                                      |
//
// In every conversion each cal capacitor is driven to the kept level at k = 0, and those with
// a trim bit set are floated again at k = 1, both under the LSB-node reset. A floated plate
// leaks through its off tristate (about 14 pA at ff_hot), so it must never float for longer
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
//   | hand-over     | r    | trim loaded, cal_done on, iso off                     |
//   | hand-over     | f    | hold on, conversion starts at the next rising edge    |

module sar_sequencer (
  input  logic        clk,
  input  logic        rst_n,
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

  localparam logic [9:0] MID_CODE = 10'b10_0000_0000;
  localparam logic [4:0] CAL_MID = 5'b10000;

  typedef enum logic [1:0] {IDLE, TRIM, HANDOVER, CONVERT} mode_t;

  // State
  mode_t      mode, mode_next;
  logic [3:0] count, count_next;
  logic [9:0] code, code_next;
  logic [4:0] cal_code, cal_code_next;
  logic [4:0] cal_trial, cal_trial_next;

  // Registered controls
  logic       sample_next, iso_next;
  logic       hold_rise, hold_rise_next, hold_fall;
  logic       precharge, precharge_next, precharge_fall;
  logic       precharge_a, precharge_a_next;
  logic       precharge_b, precharge_b_next;
  logic       track_reset, track_reset_next;
  logic       latch_enable, latch_enable_next;
  logic [10:0] drvp_b_next;
  logic [4:0] calp_up_b_next, calp_down_next;
  logic [9:0] data_next;
  logic       valid_next, cal_done_next;
  logic [4:0] trim_next, cal_a_next, cal_b_next;

  // Trim pass decode
  logic       pass_b, pass_b_next;
  logic [3:0] step, step_next;
  logic [4:0] cal_resolved;
  logic [9:0] code_resolved;
  logic [3:0] bit_index;
  logic       lsb_side_high;
  logic [4:0] cal_drive;

  assign pass_b      = count >= 4'd7;
  assign step        = pass_b ? count - 4'd7 : count;
  assign pass_b_next = count_next >= 4'd7;
  assign step_next   = pass_b_next ? count_next - 4'd7 : count_next;

  // Pass B clears the trial bit on comp = 0, the mirror of pass A.
  assign cal_resolved = (comp ^ pass_b) ? cal_code & ~cal_trial : cal_code;

  assign bit_index     = 4'd14 - count;
  assign code_resolved = comp ? code & ~(10'd1 << bit_index) : code;

  // Mode sequence
  always_comb begin
    mode_next  = mode;
    count_next = count + 4'd1;
    case (mode)
      IDLE: begin
        mode_next  = TRIM;
        count_next = 4'd0;
      end
      TRIM:
        if (count == 4'd13) begin
          mode_next  = HANDOVER;
          count_next = 4'd15;
        end
      HANDOVER: begin
        mode_next  = CONVERT;
        count_next = 4'd0;
      end
      default: ;
    endcase
  end

  // Cal search and trim word
  always_comb begin
    cal_code_next  = cal_code;
    cal_trial_next = cal_trial;
    cal_a_next     = cal_a;
    cal_b_next     = cal_b;
    trim_next      = trim;

    if (mode == TRIM && step >= 4'd2) begin
      cal_code_next  = cal_resolved | (cal_trial >> 1);
      cal_trial_next = cal_trial >> 1;
      if (step == 4'd6) begin
        if (pass_b) begin
          cal_b_next = cal_resolved;
          trim_next  = trim_word({1'b0, cal_a} + {1'b0, cal_resolved});
        end else begin
          cal_a_next = cal_resolved;
        end
      end
    end

    if (mode_next == TRIM && step_next == 4'd2) begin
      cal_code_next  = CAL_MID;
      cal_trial_next = CAL_MID;
    end
  end

  // Conversion search and output register
  always_comb begin
    code_next  = code;
    data_next  = data;
    valid_next = 1'b0;

    if (mode == CONVERT && count >= 4'd5 && count <= 4'd14) begin
      if (count == 4'd14) begin
        data_next  = ~code_resolved;
        valid_next = 1'b1;
        // Return to mid code while the LSB node still floats, so that it comes back to its
        // sampled level by charge conservation before the reset closes on it a clock later.
        code_next  = MID_CODE;
      end else begin
        code_next = code_resolved | (10'd1 << (bit_index - 4'd1));
      end
    end

    if (mode_next == CONVERT && count_next == 4'd0)
      code_next = MID_CODE;
  end

  // Switch and driver controls for the clock that starts at this edge
  always_comb begin
    sample_next       = mode_next == CONVERT && count_next <= 4'd3;
    iso_next          = mode_next == TRIM ||
                        (mode_next == CONVERT && count_next >= 4'd5 && count_next <= 4'd14);
    hold_rise_next    = mode_next != TRIM;
    precharge_next    = mode_next == TRIM && step_next == 4'd0;
    precharge_a_next  = precharge_next && !pass_b_next;
    precharge_b_next  = precharge_next && pass_b_next;
    track_reset_next  = sample_next;
    latch_enable_next = (mode_next == TRIM && step_next >= 4'd2) ||
                        (mode_next == CONVERT && count_next >= 4'd5 && count_next <= 4'd14);
    cal_done_next     = cal_done || mode_next == HANDOVER;

    // Pass A pre-charges the LSB side high and b5 low, pass B the reverse.
    lsb_side_high = pass_b_next == (step_next != 4'd0);
    cal_drive     = step_next < 4'd2 ? PREBIAS : cal_code_next;

    drvp_b_next    = drvp_b;
    calp_up_b_next = calp_up_b;
    calp_down_next = calp_down;
    case (mode_next)
      TRIM: begin
        drvp_b_next    = ~{lsb_side_high, MID_CODE[9:6], ~lsb_side_high, {5{lsb_side_high}}};
        calp_up_b_next = pass_b_next ? cal_drive : ~cal_drive;
        calp_down_next = calp_up_b_next;
      end
      CONVERT: begin
        drvp_b_next    = ~{1'b0, code_next};
        calp_up_b_next = 5'b11111;
        calp_down_next = count_next == 4'd0 ? 5'b11111 : ~trim;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode         <= IDLE;
      count        <= 4'd0;
      code         <= MID_CODE;
      cal_code     <= CAL_MID;
      cal_trial    <= CAL_MID;
      sample       <= 1'b1;
      iso          <= 1'b0;
      hold_rise    <= 1'b1;
      precharge    <= 1'b0;
      precharge_a  <= 1'b0;
      precharge_b  <= 1'b0;
      track_reset  <= 1'b0;
      latch_enable <= 1'b0;
      drvp_b       <= ~{1'b0, MID_CODE};
      calp_up_b    <= 5'b11111;
      calp_down    <= 5'b00000;
      data         <= 10'd0;
      valid        <= 1'b0;
      cal_done     <= 1'b0;
      trim         <= 5'd0;
      cal_a        <= 5'd0;
      cal_b        <= 5'd0;
    end else begin
      mode         <= mode_next;
      count        <= count_next;
      code         <= code_next;
      cal_code     <= cal_code_next;
      cal_trial    <= cal_trial_next;
      sample       <= sample_next;
      iso          <= iso_next;
      hold_rise    <= hold_rise_next;
      precharge    <= precharge_next;
      precharge_a  <= precharge_a_next;
      precharge_b  <= precharge_b_next;
      track_reset  <= track_reset_next;
      latch_enable <= latch_enable_next;
      drvp_b       <= drvp_b_next;
      calp_up_b    <= calp_up_b_next;
      calp_down    <= calp_down_next;
      data         <= data_next;
      valid        <= valid_next;
      cal_done     <= cal_done_next;
      trim         <= trim_next;
      cal_a        <= cal_a_next;
      cal_b        <= cal_b_next;
    end
  end

  // Falling-edge halves of hold, cm and the trim LSB-node reset
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_fall      <= 1'b1;
      precharge_fall <= 1'b1;
    end else begin
      hold_fall      <= mode == IDLE || mode == HANDOVER ||
                        (mode == CONVERT && (count == 4'd15 || count <= 4'd3));
      precharge_fall <= !precharge;
    end
  end

  // Latch enable changes only on rising edges, while clk is high, so the gate cannot glitch.
  assign latch = latch_enable & ~clk;

  assign hold      = hold_rise & hold_fall;
  assign cm        = precharge & precharge_fall;
  assign lsbp_up_b = ~(precharge_a & precharge_fall);
  assign lsbp_down = (precharge_b & precharge_fall) | track_reset;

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
