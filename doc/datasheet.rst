badger-trim datasheet
=====================

badger-trim is a 10-bit, 100 kS/s differential SAR ADC hard block on IHP SG13G2 for a wearable
biopotential monitor. It samples on the top plates of a 5+5-bit split-capacitor DAC and trims the
bridge capacitor of both arrays once after reset, with two searches of a 5-bit calibration array
in opposite polarity so that a comparator offset within the search range cancels. One
SystemVerilog sequencer runs the trim and the conversions.

Features
--------

- 10 bits at 100 kS/s from a 1.6 MHz clock, 16 clocks a sample
- conversion on request, sampling 5 clocks and ``valid`` 16 clocks after ``start`` is captured,
  idle in between with the trim held
- 1.6 Vpp differential full scale at a 0.5 V common mode, references 0.9 V and 0.1 V
- start-up bridge trim in 14 clocks, held until the next reset
- 59.7 dB SNDR at tt for a -1 dBFS sine at 48.8 kHz on the nominal die (model)
- 49.9 pJ a conversion at tt (8.47 pJ analog, 41.39 pJ logic), 0.128 uW in idle with the
  clock running and 0.102 uW with it stopped, so 0.178 uW at 1 kS/s
- clock-bootstrapped sampling gate and a clocked comparator with no static current
- common-centroid capacitor arrays with dummies, drawn in Magic from the kit's cap_cmim

Block diagram
-------------

::

  vinp -[sample_switch]- top_p -+- main_dac P: b9..b5 (16..1 Cu) -- Cb -- lsb_p -- b4..b0, Ct, cal_dac P
                                +- iso -- cmp_p (+ 3 Cu of b9) --+
                                                                 |   +------------+
                                                                 +-->| comparator |-- comp --+
                                                                 |   +------------+          |
                                +- iso -- cmp_n (+ 3 Cu of b9) --+         ^ latch           v
  vinn -[sample_switch]- top_n -+- main_dac N (mirror)                     |        +---------------+
          ^ sample cm iso hold          ^ bottom plates, cal, LSB reset    +--------| sar_sequencer |<- clk, rst_n
          +-----------------------------+-- ref_driver / ref_tristate <-- buffers --|               |-> data[9:0], valid,
                                            (from vrefp 0.9 V, vrefn 0.1 V)         +---------------+   trim[4:0], cal_done

Unless a table says otherwise, figures come from ``signoff run signoff/badger_trim.toml`` in the
clean-clone CI run recorded in the README, with main_dac and cal_dac extracted from their layout
(capacitance only) and every other analog block as its schematic with estimated wire loads. Model
figures come from the real-number model, whose capacitances, offset, noise and sampler distortion
are fitted to the model bench's own block runs at the same corner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply vdd
     - 1.08 V to 1.32 V (1.2 V typical)
   * - temperature
     - 0 C to 70 C
   * - references (from the chip)
     - vrefp 0.9 V, vrefn 0.1 V, vcm 0.5 V
   * - clock
     - 1.6 MHz, 16 clocks a sample (100 kS/s)
   * - input
     - 1.6 Vpp differential full scale, each input between 0.1 V and 0.9 V, 0.5 V common mode
   * - LSB
     - 1.5625 mV differential

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vinp, vinn
     - analog in
     - differential input, sampled on the top plates
   * - vrefp, vrefn
     - analog in
     - DAC references, drawn by the bottom-plate drivers
   * - vcm
     - analog in
     - common mode for the comparator hold and the trim pre-charge
   * - clk
     - in
     - 1.6 MHz conversion clock
   * - rst_n
     - in
     - active-low reset; the input gates are held off while it is low, and the trim runs on the 14
       clocks after its release
   * - start
     - in
     - conversion request, sampled at the rising clock edge (see Modes)
   * - data[9:0]
     - out
     - output code, straight binary, 1023 at the most positive input
   * - valid
     - out
     - high for one clock when data is loaded
   * - cal_done
     - out
     - the trim has finished and the trim word is held
   * - trim[4:0]
     - out
     - the trim word (cal capacitors removed in conversion)
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

Timing
------

A sample takes 16 clocks. The code of a sample is loaded on the rising edge of clock 15 and
``valid`` is high during that clock. The first sample starts 15 clocks after reset is released (14
trim clocks and one hand-over clock).

.. list-table::
   :header-rows: 1

   * - clock
     - event
   * - 0 to 3
     - tracking at mid code, comparator inputs held at vcm
   * - 4 (rising)
     - sampling edge, LSB-node resets open
   * - 4 (falling)
     - hold opens
   * - 5 (rising)
     - iso joins the comparator to the top plates
   * - 5 to 14 (falling)
     - one decision each, MSB first
   * - 15 (rising)
     - data loaded, valid high, DAC back to mid code
   * - 15 (falling)
     - iso opens and hold closes

Modes
-----

After the trim the ADC converts on request. ``start`` is sampled at every rising clock edge, and
a conversion (clock 0 above) begins at the edge after the one that captured it high. With
``start`` held high the conversions follow every 16 clocks, which is how every specification
bench runs it (back to back, 100 kS/s). Between conversions the ADC is idle.

.. list-table::
   :header-rows: 1

   * - ``start`` captured high at the edge that begins
     - effect
   * - an idle clock
     - clock 0 begins at the next edge: sample on 1 clock, sampling edge 5 clocks and ``valid``
       16 clocks after the capturing edge
   * - a trim clock or the hand-over
     - kept, and the first conversion begins right after the hand-over
   * - clock 0 to 14 of a conversion
     - ignored: the running conversion is neither cut short nor queued
   * - clock 15 of a conversion
     - the next conversion follows back to back

In idle the input switches are off, hold is on, the comparator inputs sit at vcm, the DAC is at
mid code, every cal capacitor is driven at its kept level and the LSB nodes are held at their reset
levels, so an idle of any length leaves the next code as after back-to-back conversions. The trim
word is held, and leaving idle needs no new trim. The comparator is clocked and draws only
leakage while it is not strobed. In the sequencer one clock gate at the root stops every register
group, and in idle the clock reaches only that gate, which opens at the edges that capture a
request. The clock may be stopped, high or low, in idle. The top plates float in idle and are
sampled again at clock 0.

Power then follows the rate, P(f) = E f + P_idle. At tt a conversion takes 49.9 pJ (8.47 pJ analog from
the power bench's transient, 41.39 pJ logic from OpenSTA on the routed netlist with the activity of
eight back-to-back conversions), and idle takes 0.128 uW with the clock running (0.0076 uW analog,
0.120 uW logic) or 0.102 uW with it stopped. The analog idle power is 0.282 uW at ff_hot,
where leakage is largest. The Walden figure of merit P/(2^ENOB f), with the 59.7 dB SNDR of the
model's nominal die at tt, is 64 fJ a step at 100 kS/s and 224 fJ a step at 1 kS/s.

.. image:: plots/power_rate.png

Power against sample rate at tt from the measured energy and idle power of the clean-clone run
(power bench on transistors with the arrays extracted, flow bench on the routed netlist).

Start-up trim
-------------

The bridge error E is the weight of the whole LSB side (b4..b0 and the termination) against one
MSB-side unit, in LSB. After reset the sequencer measures it twice with opposite swap polarity and a
5-bit search of the cal array in steps of about 0.26 LSB, then looks up the trim word from the sum
of the two codes. The word floats the cal capacitors it removes, which are driven again for one
clock at the start of every conversion, until the next reset. The comparator offset cancels only
while both codes stay inside 0 to 31; a die whose search ends at 0 or 31 gets the table's word for
the clipped sum.

.. list-table::
   :header-rows: 1

   * - clock after reset release
     - event
   * - 1 (pass A) and 8 (pass B)
     - top plates to vcm through cm, LSB node to vrefp (A) or vrefn (B), cal array at the pre-bias code
   * - 1 and 8 (falling)
     - cm and the LSB-node reset open
   * - 2 and 9 (rising)
     - b5 and the LSB side swap levels, so the top plates step by the bridge error
   * - 3 to 7 and 10 to 14
     - five decisions of the cal search from mid code
   * - 15
     - trim word loaded, cal_done high; the first sample starts on the next clock

For the nominal die at tt the two searches give 15 and 15 and the word is 12, which leaves
0.172 LSB. ``make dac-weights`` gives E = -1.55 LSB at the search and -0.08 LSB at word 11.

Electrical characteristics
--------------------------

Rows marked (pending) or (stretch) miss their limit in this run; the others meet it.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
     - from
   * - code error after endpoint fit, the adc bench's 8 inputs, -0.7 V to +0.7 V in 0.2 V steps
       (LSB)
     - 0.57
     - 0.43
     - 0.00
     - at most 1
     - transistors
   * - code plus residue after endpoint fit, the same inputs (LSB)
     - 0.080
     - 0.039
     - 0.206
     -
     - transistors
   * - code shift under 30 mV ripple at 370 kHz (LSB)
     - 0
     - 0
     - 0
     - at most 1
     - transistors
   * - codes left at +/-0.8 V (LSB)
     - 14
     - 16
     - 12
     - at least 1
     - transistors
   * - SNDR, -1 dBFS at 48.8 kHz, 4,096 samples, noise on, nominal die (dB)
     - 59.7
     - 60.0
     - 59.4
     - at least 56
     - model
   * - SNDR over the first 200 drawn and trimmed dies: median, worst (dB)
     - 59.55, 58.36
     - 59.66, 58.61
     - 59.22, 57.92
     -
     - model
   * - DNL, every code, nominal die without mismatch (LSB)
     - 0.21
     - 0.23
     - 0.21
     - at most 0.5 (stretch)
     - model
   * - DNL over 1,000 drawn and trimmed dies, exact transition levels: median, 99th percentile, worst (LSB)
     - 0.27, 0.64, 0.83
     - 0.25, 0.62, 0.85
     - 0.34, 0.81, 0.97
     - p99 at most 0.5 (own stretch row, missed)
     - model
   * - INL over the same dies, endpoint fit: median, 99th percentile, worst (LSB)
     - 0.21, 0.40, 0.47
     - 0.21, 0.42, 0.48
     - 0.25, 0.49, 0.66
     - p99 at most 1.0 (own stretch row)
     - model
   * - largest model code difference from the transistors, 8 inputs (LSB)
     - 1
     - 0
     - 0
     - at most 1
     - model and transistors
   * - sampler tracking THD, -1 dBFS at 48.8 kHz (dB)
     - -113.4
     - -103.9
     - -125.1
     - at most -66
     - transistors
   * - sampling switch: largest junction forward bias (V)
     - 0.073
     - 0.097
     - 0.062
     - at most 0.3 (own row)
     - transistors
   * - sampling switch: largest terminal-pair voltage (V)
     - 1.307
     - 1.289
     - 1.401
     - at most 1.5 (own row)
     - transistors
   * - sampling switch: longest time of a terminal pair above the corner's vdd (ns)
     - 0.070
     - 0.108
     - 0.091
     - at most 0.5 (own row)
     - transistors
   * - bridge error untrimmed, nominal (LSB)
     - -1.55
     - -1.40
     - -1.74
     -
     - transistors (make dac-weights, before the switch and driver changes)
   * - bridge error trimmed, worst of 10 seeds (LSB)
     - 0.163
     -
     -
     - at most 0.5
     - transistors
   * - bridge error trimmed, 1,000 dies with noise: worst, 99th percentile, mean (LSB)
     - 0.276, 0.229, -0.004
     - 0.435, 0.305, +0.142
     - 0.416, 0.374, -0.140
     - worst at most 0.45, \|mean\| at most 0.05 (own rows, the mean pending)
     - model
   * - comparator noise, .noise estimate (mV rms)
     - 0.185
     - 0.164
     - 0.217
     - at most 0.4
     - transistors
   * - comparator offset sigma, 30 seeds, inputs through the iso gates from 1.6 pF top plates (mV)
     - 1.20
     - 1.14
     - 1.38
     - at most 2 (stretch)
     - transistors
   * - analog power at 100 kS/s (uW)
     - 0.85
     -
     -
     -
     - transistors
   * - logic power at 1.6 MHz (uW)
     - 4.23
     -
     -
     -
     - routed netlist, OpenSTA
   * - total power (uW)
     - 5.07
     -
     -
     - at most 20
     -
   * - energy of one conversion, analog and logic (pJ)
     - 49.86
     -
     -
     - at most 50 (own goal)
     - power bench (transistors) and OpenSTA
   * - idle power, clock running, analog and logic (uW)
     - 0.128
     -
     -
     - at most 0.25 (own goal)
     - power bench and OpenSTA
   * - idle power, clock stopped (uW)
     - 0.102
     -
     -
     - at most 0.12 (own goal)
     - power bench and OpenSTA
   * - analog idle power (uW)
     - 0.0076
     -
     - 0.282
     - at most 0.25 at tt (own row; ff_hot printed)
     - transistors
   * - code shift after 100 us of idle, 2 inputs (LSB)
     - 0
     - 0
     - 0
     - at most 1 (own row)
     - transistors
   * - array attenuation alpha
     - 0.889
     - 0.909
     - 0.861
     -
     - transistors (make dac-weights, before the switch and driver changes)

The untrimmed bridge error and alpha come from ``make dac-weights`` at each corner, run before the
sampling switch, the b9 and b8 drivers, the iso timing and the comparator last changed; it was not
run again. Logic power is OpenSTA's at typical on the routed netlist with its parasitics and the
switching activity of a gate-level run of the logic bench (trims, every code and resets), and the
logic's energy and idle power come from windows of that run (8 back-to-back conversions, 128 idle
clocks). The DNL and INL over dies come from every transition level of each die, found within 1
uV by the model's own conversions. The trim table is built from the searches of 100,000 model dies
at each corner, but the comparator noise during the search leaves the dies off centre by -0.00,
+0.14 and -0.14 LSB at tt, ss_cold and ff_hot.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells, flip-flops, clock gates (routed)
     - 577, 60, 6
   * - routing violations
     - 0
   * - worst setup or hold slack with 5% derate, slow and fast corners (ns)
     - 0.333, 0.158
   * - power at 1.6 MHz, of it clock tree (uW)
     - 4.23, 0.98

The comparator strobe ``latch = latch_enable & ~clk`` leaves the sequencer as a gated clock and is
constrained as a generated clock on its gate. The trim registers, the cal drive, the switch
controls, the driver register and the data register each sit behind a kit clock gate that opens
only before the edges that can change them, and all of them, the counter and the ``start`` capture
sit behind one root gate, so that in idle the clock reaches only that gate. Of the logic's
conversion energy the clock tree takes 23 %.

Curves
------

.. image:: plots/transfer.png

The adc bench at tt: the 8 test inputs and both full-scale ends, with the error of each code after
an endpoint fit of offset and gain (transistors, arrays extracted).

.. image:: plots/dnl.png

Left, DNL of the nominal die (no capacitor mismatch) from a ramp of 150,000 samples at tt with
noise on. Right, the worst DNL of each of 200 dies drawn from the kit's capacitor and offset
mismatch and trimmed first, from a noiseless ramp, at each corner, with the 0.5 LSB stretch
limit dashed (model, the sign-off run of the CI record).

.. image:: plots/spectrum.png

Spectra of a -1 dBFS 48.8 kHz sine, 4,096 samples, at each corner (model).

.. image:: plots/bridge_error.png

Left, E with the trim word forced at tt (make dac-weights, arrays extracted). Right, the bridge
error after the trim on 1,000 dies with capacitor mismatch, offset, comparator noise and kT/C at
tt (model).

.. image:: plots/power.png

Power by source at tt: supply, references, common mode and inputs from the power bench
(transistors), and the sequencer from OpenSTA on the routed netlist. vrefn takes back a little
charge, so its bar is below zero.

Layout
------

.. image:: plots/main_dac_layout.png

.. image:: plots/cal_dac_layout.png

main_dac and cal_dac, drawn by layout/arrays.tcl (``make layout``, pictures by ``make
layout-plots``). Both pass the kit's DRC with no error and match their schematics in LVS.
