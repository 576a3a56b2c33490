# badger-trim

badger-trim is a 10-bit, 100 kS/s differential SAR ADC hard block on IHP SG13G2 (sg13_lv MOS and
cap_cmim at 1.2 V) for a wearable biopotential monitor. It samples on the top plates of two 5+5-bit
split-capacitor arrays and trims its own bridge-capacitor error once after reset. The trim runs two
successive-approximation searches of a 5-bit calibration array in opposite polarity, so the
comparator offset cancels, and a generated table turns the two codes into the trim word. One
SystemVerilog sequencer runs the trim and the conversions, 16 clocks of 1.6 MHz a sample.

This is a first cut. Every analog block is in transistors and the whole ADC converts at every
corner, but nothing is drawn yet, and the real-number model and the sequencer's own flow are not
built (see `signoff/pending`).

## Block diagram

```
 vinp -[sample_switch]- top_p -+- main_dac P: b9..b5 (16..1 Cu) -- Cb -- lsb_p -- b4..b0, Ct, cal_dac P
                               +- iso -- cmp_p (+ 2 Cu of b9) --+
                                                                |   +------------+
                                                                +-->| comparator |-- comp --+
                                                                |   +------------+          |
                               +- iso -- cmp_n (+ 2 Cu of b9) --+         ^ latch           v
 vinn -[sample_switch]- top_n -+- main_dac N (mirror)                     |        +---------------+
         ^ sample cm iso hold          ^ bottom plates, cal, LSB reset    +--------| sar_sequencer |<- clk, rst_n
         +-----------------------------+-- ref_driver / ref_tristate <-- buffers --|  (d_cosim)    |-> data[9:0], valid,
                                           (from vrefp 0.9 V, vrefn 0.1 V)         +---------------+   trim[4:0], cal_done
```

## Results

Every figure comes from the schematic (transistors with estimated wire loads; nothing is
extracted yet), from the `signoff run signoff/badger_trim.toml` run recorded under "Run times".
A row marked pending is listed in `signoff/pending` with its reason.

| row | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| function_typical: code error after endpoint fit, 8 DC inputs | at most 1 LSB | 0.86 | | | adc | schematic |
| function_corners: the same at every corner | at most 1 LSB | 0.86 | 0.43 | 0.57 | adc | schematic |
| supply_ripple: code shift under 30 mV at 370 kHz | at most 1 LSB | 0 | 0 | 0 | adc | schematic |
| bridge_residual: bridge error after trim, 10 seeds | at most 0.5 LSB | 0.22 (worst seed) | | | trim | schematic (arrays not extracted yet, pending) |
| comparator_noise: input-referred, .noise estimate | at most 0.4 mV rms | 0.139 | 0.138 | 0.153 | comparator_noise | schematic |
| power_analog: supply, references, vcm and inputs at 100 kS/s | at most 20 uW | 4.02 | | | power | schematic |
| comparator_offset (stretch): sigma of 30 seeds | at most 2 mV | 0.96 | | | comparator_offset | schematic |
| full_scale_range (own row): codes left at +/-0.8 V | at least 1 LSB | 15 | 17 | 14 | adc | schematic |
| power_logic, goal power_total_uw | at most 20 uW | pending | | | flow | not built |
| sndr, model_agreement, dnl (stretch) | 56 dB, 1 LSB, 0.5 LSB | pending | | | model | not built |
| logic_bench, logic_reset | 0 | pending | | | logic | not built |
| route_violations, slack_slow, slack_fast | 0, 0 ns, 0 ns | pending | | | flow | not built |

Other figures of the same run: the trim finds 15 and 16 at tt (word 11), 16 and 15 at ss_cold
(word 11) and 15 and 15 at ff_hot (word 12). The power bench draws 0.43 uA from vrefp, and vdd
alone takes 3.67 uW.

The trim bench gives the residual bridge error with the trim word forced after a real trim run,
over 10 fixed mismatch seeds at tt. The offset row is a stretch row, over 30 fixed seeds.

![bridge error against trim word](doc/plots/bridge_error.png)
![codes against input](doc/plots/transfer.png)

Both plots are made by `make plots` (scripts/plots.py) from `data/dac_weights_tt.txt` and the adc
run at tt of the last `make signoff`.

## Set-up and use

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45 with
d_cosim, Verilator, Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 PDK in `$PDK_ROOT`.
`.ci/run` installs what a fresh machine lacks and runs everything below.

| command | what it does |
|---|---|
| `make adc` | main job: builds the sequencer's Verilator model and runs the whole ADC at tt, printing the trim word, the two search codes and the codes of the 8 inputs |
| `make test` | the tests: the measurement code, the trim-table script, the sequencer's testbench and its Icarus reset test |
| `make signoff` | `signoff run signoff/badger_trim.toml`, every bench at every corner (about 10 minutes on 8 cores) |
| `make sim BENCH=trim CORNER=ss_cold` | one bench at one corner |

Only a last line of `SIGNOFF PASS` is signed off. This first cut ends in `SIGNOFF OPEN`, with the
open items in `signoff/pending`.

Design runs outside CI, recorded in `doc/design_review.rst`: `make dac-weights` (E for every trim
word, Cb/Cu, the search step, removal weights and alpha), `make trim-table` (regenerates
`rtl/trim_table.svh` from `data/dac_weights_tt.txt`), `make gate-charge` (comparator gate charge
against input) and `make headroom` (preamplifier tail at ss_cold, 1.05 V, bias resistor low).

## Blocks

| cell | file | contents |
|---|---|---|
| sample_switch | spice/sample_switch.spice | transmission gates vin to top (sample), vcm to top (cm), top to comparator (iso), vcm to comparator (hold) |
| main_dac | spice/main_dac.spice | both arrays: b9..b5 on the top plate (14 Cu of b9 there, 2 Cu behind iso), bridge Cb = 1.22 Cu, b4..b0 and Ct on the LSB node, Cu = 47.9 fF |
| cal_dac | spice/cal_dac.spice | 16, 8, 4, 2, 1 u on each LSB node, u = 12.9 fF (0.25 LSB a step) |
| ref_driver | spice/ref_driver.spice | bottom-plate inverter from vrefp to vrefn |
| ref_tristate | spice/ref_tristate.spice | separately gated pull-up to vrefp and pull-down to vrefn |
| comparator | spice/comparator.spice | PMOS-input preamplifier (gain 8.6), StrongARM latch, NOR output latch |
| sar_adc | spice/sar_adc.spice | the level above: both arrays, 22 drivers, 12 tristates, the comparator and a kit buffer on each of the 55 controls |
| sar_sequencer | rtl/sar_sequencer.sv | trim, trim map (rtl/trim_table.svh, generated), SAR conversion, output register |

The sequencer reaches the circuit in ngspice through d_cosim. Its wrapper
(`rtl/sar_sequencer_cosim.sv`) has one input vector and three output words of at most 32 bits, and
`benches/sequencer_io.inc` bridges them to the buffers of `sar_adc`.

## Operation

A sample takes 16 clocks. The top plates track the inputs for four clocks at mid code while the
comparator inputs are held at vcm. Sampling opens on the rising edge of clock 4, hold opens half a
clock later and iso closes on clock 5, so the comparator's input pair starts and ends every
conversion balanced. Ten decisions follow, one a clock on the falling edge, and clock 15 loads
`data` and raises `valid` for one clock. The code grows with `vinp - vinn`, and 1 LSB is 1.5625 mV.

After reset the trim takes 14 clocks in two passes of seven. Each pass pre-charges the top plates
to vcm and the LSB node to a reference, opens cm and the LSB reset on the falling edge of its first
clock, swaps b5 against the LSB side on the rising edge of the second, and searches the cal array
for five clocks from mid code. The cal array is pre-charged at code 25 so that the nominal null sits
at mid code. Pass B mirrors the swap, the cal drive and the decision sense, so pass A finds E - Vos
and pass B E + Vos. The trim word is the table entry for the sum of the two codes. It floats the cal
capacitors that it removes, and holds until the next reset. At tt the nominal die finds 15 and 16
and trims with word 11, taking the bridge error from -2.30 LSB to -0.16 LSB.

Two of the sixteen b9 units sit behind iso. They switch with b9 but never sample the input, so the
DAC can cancel more than the sampled charge and the full 1.6 Vpp converts without clipping (codes 15
and 1007 at -0.8 V and +0.8 V at tt).

## Run times

Wall time of each run in `signoff run signoff/badger_trim.toml -j 8` on 8 cores. Every ngspice
run uses one thread, so its CPU time is within a few percent of its wall time.

| bench | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|
| adc | 589 s | 595 s | 575 s | one per corner |
| trim | 47 to 73 s each, 583 s in all | | | 10 seeds at tt |
| comparator_noise | 7 s | 5 s | 4 s | one per corner |
| comparator_offset | 7 to 14 s each, 280 s in all | | | 30 seeds at tt |
| power | 87 s | | | tt only |
| whole run | 9 min 56 s wall, 45 min 18 s CPU | | | |

`make test` takes about 1 s, and building the Verilator model about 15 s. The whole of `.ci/run` on
a clean clone took 11 min 2 s wall and 48 min 23 s CPU on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the circuits, one block a file |
| rtl/ | the sequencer, its d_cosim wrapper and the generated trim table |
| benches/ | ngspice decks of the benches and design runs, and their shared includes |
| python/badger_trim/ | measurements (code error, ripple shift, bridge error, power) and the trim bench |
| scripts/ | trim-table generator, DAC figure extraction, datasheet plots |
| data/ | DAC figures that the trim table is generated from |
| tests/ | unit tests, the sequencer testbenches (tests/sequencer/) and test inputs (tests/cases/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review record, failure log, plots |
