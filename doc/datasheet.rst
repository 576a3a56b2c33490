badger-trim datasheet
=====================

badger-trim is a 10-bit, 100 kS/s differential SAR ADC hard block on IHP SG13G2 for a wearable
biopotential monitor. It samples on the top plates of a 5+5-bit split-capacitor DAC and trims the
bridge capacitor of both arrays once after reset. Every figure below is from ngspice with the two
capacitor arrays extracted from their layout (capacitance only) and every other block as its
schematic with estimated wire loads. Each table names the run that made its figures.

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
     - active-low reset; the trim runs on the 14 clocks after its release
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
     - data loaded, valid high, iso opens

Start-up trim
-------------

The bridge error E is the weight of the whole LSB side (b4..b0 and the termination) against one
MSB-side unit, in LSB. After reset the sequencer measures it twice with opposite swap polarity and a
5-bit search of the cal array in 0.25 LSB steps, then looks up the trim word from the sum of the two
codes. The word floats the cal capacitors it removes, which are driven again for one clock at the
start of every conversion, until the next reset. For the nominal die at tt the two searches give 16
and 15 and the word is 11 (sign-off run), and ``make dac-weights`` gives E = -1.55 LSB at the
search and -0.08 LSB at word 11.

.. image:: plots/bridge_error.png

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - code error after endpoint fit, 8 inputs (LSB)
     - 0.43
     - 0.57
     - 0.00
     - at most 1
   * - code plus residue after endpoint fit, 8 inputs (LSB)
     - 0.080
     - 0.033
     - 0.065
     -
   * - code shift under 30 mV ripple at 370 kHz (LSB)
     - 0
     - 0
     - 0
     - at most 1
   * - codes left at +/-0.8 V (LSB)
     - 14
     - 17
     - 11
     - at least 1
   * - gain (codes a volt)
     - 621
     -
     -
     -
   * - sampler tracking THD, -1 dBFS at 48.8 kHz (dB)
     - -104.9
     - -107.2
     - -99.3
     - at most -66
   * - bridge error untrimmed, nominal (LSB)
     - -1.55
     - -1.40
     - -1.74
     -
   * - bridge error trimmed, worst of 10 seeds (LSB)
     - 0.166
     -
     -
     - at most 0.5
   * - comparator noise, .noise estimate (mV rms)
     - 0.249
     - 0.242
     - 0.276
     - at most 0.4
   * - comparator offset sigma, 30 seeds (mV)
     - 0.96
     -
     -
     - at most 2 (stretch)
   * - analog power at 100 kS/s (uW)
     - 4.24
     -
     -
     - at most 20 with logic
   * - array attenuation alpha
     - 0.889
     - 0.909
     - 0.861
     -

Code error, ripple, range and power come from ``signoff run signoff/badger_trim.toml``, the
bridge error untrimmed and alpha from ``make dac-weights`` at each corner. Logic power is not
measured yet, because the sequencer's flow is not built.

.. image:: plots/transfer.png

The transfer plot is the adc bench at tt of the sign-off run: the 8 test inputs and both full-scale ends, with
the error of each code after an endpoint fit of offset and gain.
