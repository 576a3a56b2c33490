# badger-trim

badger-trim is a 10-bit, 100 kS/s differential SAR ADC hard block on IHP SG13G2 (sg13_lv MOS and
cap_cmim at 1.2 V) for a wearable biopotential monitor. It samples on the top plates of two 5+5-bit
split-capacitor arrays and trims its own bridge-capacitor error once after reset. The trim runs two
successive-approximation searches of a 5-bit calibration array in opposite polarity, so that a
comparator offset within the search range cancels, and a generated table turns the two codes into
the trim word. One SystemVerilog sequencer runs the trim and the conversions, 16 clocks of 1.6 MHz
a sample.

Every analog block is in transistors, the capacitor arrays (main_dac and cal_dac) are drawn and
signed off as layout, and the whole ADC converts at every corner with the arrays extracted. A
real-number SystemVerilog model of the analog part, driven by the same sequencer, carries the
records too long for transistors (SNDR, DNL, the trim over 1,000 dies). The sequencer has its own
self-checking testbench and reset test and goes through the kit's stock OpenROAD flow. The data
sheet is doc/datasheet.rst.

## Block diagram

```
 vinp -[sample_switch]- top_p -+- main_dac P: b9..b5 (16..1 Cu) -- Cb -- lsb_p -- b4..b0, Ct, cal_dac P
                               +- iso -- cmp_p (+ 3 Cu of b9) --+
                                                                |   +------------+
                                                                +-->| comparator |-- comp --+
                                                                |   +------------+          |
                               +- iso -- cmp_n (+ 3 Cu of b9) --+         ^ latch           v
 vinn -[sample_switch]- top_n -+- main_dac N (mirror)                     |        +---------------+
         ^ sample cm iso hold          ^ bottom plates, cal, LSB reset    +--------| sar_sequencer |<- clk, rst_n
         +-----------------------------+-- ref_driver / ref_tristate <-- buffers --|  (d_cosim)    |<- start
                                                                                   |               |-> data[9:0], valid,
                                           (from vrefp 0.9 V, vrefn 0.1 V)         +---------------+   trim[4:0], cal_done
```

The input gate of each sample_switch is a clock-bootstrapped NMOS. main_dac and cal_dac are drawn
(below); every other block is simulated from its schematic with estimated wire loads.

## Results

Every figure comes from the sign-off run `signoff run signoff/badger_trim.toml` of the clean-clone
CI run recorded under "Run times", with main_dac and cal_dac extracted from their layout
(capacitance only) and every other analog block as its schematic. Model rows come from the
real-number model with its parameters fitted to the model bench's own block runs at the same
corner. The run ends `SIGNOFF OPEN`: the own row trim_residual_mean misses and stands in
`signoff/pending` with its figures and cause, and the stretch rows dnl_dies and idle_analog_hot miss.
Every row of the specification is met at every corner.

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| function_typical: code error after endpoint fit, the adc bench's 8 DC inputs (-0.7 V to +0.7 V in 0.2 V steps) | at most 1 LSB | 0.57 | | | adc | transistors |
| function_corners: code error after endpoint fit, the adc bench's 8 DC inputs (-0.7 V to +0.7 V in 0.2 V steps) | at most 1 LSB | 0.57 | 0.43 | 0.00 | adc | transistors |
| supply_ripple: code shift under 30 mV at 370 kHz | at most 1 LSB | 0 | 0 | 0 | adc | transistors |
| bridge_residual: bridge error after trim, 10 seeds | at most 0.5 LSB | 0.163 (worst seed) | | | trim | transistors |
| bridge_residual_nominal (own row): the same on the nominal die | at most 0.5 LSB | 0.172 | | | trim_nominal | transistors |
| comparator_noise: input-referred, .noise estimate | at most 0.4 mV rms | 0.185 | 0.164 | 0.217 | comparator_noise | transistors |
| power_analog: supply, references, vcm and inputs at 100 kS/s | at most 20 uW | 0.85 | | | power | transistors |
| power_logic: OpenSTA on the routed netlist at 1.6 MHz | at most 20 uW | 4.23 | | | flow | routed netlist |
| goal power_total_uw: analog and logic | at most 20 uW | 5.07 | | | | |
| sndr: -1 dBFS sine at 48.8 kHz, 4,096 samples, noise on, nominal die | at least 56 dB | 59.7 | 60.0 | 59.4 | model | model |
| model_agreement: model against transistor codes, 8 inputs | at most 1 LSB | 1 | 0 | 0 | model | model and transistors |
| dnl (stretch): every code, ramp of 150,000 samples, nominal die (no mismatch) | at most 0.5 LSB | 0.21 | 0.23 | 0.21 | model | model |
| comparator_offset (stretch): sigma of 30 seeds, driven as in the ADC | at most 2 mV | 1.20 | | | comparator_offset | transistors |
| comparator_offset_corners (own stretch row): the same deck and seeds at every corner | at most 2 mV | 1.20 | 1.14 | 1.38 | model | transistors |
| logic_bench: failures of the sequencer's testbench | 0 | 0 | | | logic | RTL and model |
| logic_reset: output bits unknown after reset (Icarus) | 0 | 0 | | | logic | RTL |
| route_violations | 0 | 0 | | | flow | routed layout |
| slack_slow, slack_fast: worst setup or hold slack, 5% derate | at least 0 ns | 0.333 (slow), 0.158 (fast) | | | flow | routed netlist |
| full_scale_range (own row): codes left at +/-0.8 V | at least 1 LSB | 14 | 16 | 12 | adc | transistors |
| sampling_distortion (own row): tracking THD, -1 dBFS at 48.8 kHz | at most -66 dB | -113.4 | -103.9 | -125.1 | sampler | transistors |
| switch_junction_forward (own row): largest forward bias of a junction in the sampling switches | at most 0.3 V | 0.073 | 0.097 | 0.062 | switch_stress | transistors |
| switch_peak_voltage (own row): largest terminal-pair voltage in the sampling switches | at most 1.5 V | 1.307 | 1.289 | 1.401 | switch_stress | transistors |
| switch_time_above_vdd (own row): longest time a terminal pair is above the corner's vdd | at most 0.5 ns | 0.070 | 0.108 | 0.091 | switch_stress | transistors |
| trim_residual_dies (own row): worst bridge error after the trim over 1,000 dies | at most 0.45 LSB | 0.276 | 0.435 | 0.416 | model | model |
| trim_residual_mean (own row, pending): \|mean\| of the same residuals | at most 0.05 LSB | 0.004 | **0.142** | **0.140** | model | model |
| dnl_dies (own stretch row): 99th percentile of the worst DNL over 1,000 dies, exact transition levels | at most 0.5 LSB | **0.636** | **0.622** | **0.808** | model | model |
| inl_dies (own stretch row): 99th percentile of the worst INL over the same dies | at most 1.0 LSB | 0.404 | 0.415 | 0.491 | model | model |
| idle_code_shift (own row): codes after 100 us of idle against back to back, 2 inputs | at most 1 LSB | 0 | 0 | 0 | idle | transistors |
| energy_analog, energy_logic (stretch, parts of the goal below): one conversion | | 8.47 (analog), 41.39 (logic) | | | power, flow | transistors, routed netlist |
| goal energy_per_conversion_pj: analog and logic | at most 50 pJ | 49.86 | | | | |
| idle_analog (own row): analog power in idle, 20 us window | at most 0.25 uW | 0.0076 | | | power | transistors |
| idle_analog_hot (stretch): the same at ff_hot | at most 0.25 uW | | | **0.282** | power | transistors |
| idle_logic, idle_logic_stopped (stretch): logic in idle, clock running and stopped | | 0.120, 0.095 | | | flow | routed netlist |
| goals power_idle_uw, power_idle_stopped_uw, power_1k_uw | at most 0.25, 0.12, 0.3 uW | 0.128, 0.102, 0.178 | | | | |

Figures in bold miss their limit. The sampling switch is the clock-bootstrapped switch of Abo and
Gray (design review record, F8), and every stress row holds at every corner and crossing; with its
base ties narrowed and the 4 um iso gate, make gate-charge gives 0.113, 0.172 and 0.128 LSB at tt,
ss_cold and ff_hot (schematic with the arrays extracted) against the plan's 0.2 LSB. The trim table is built from 100,000 searched model dies at each corner
with the clocked comparator (`make trim-searches`, `make trim-table`). Its noise (0.19 mV) is lower
than the static preamplifier's, and the worst die now meets trim_residual_dies at every corner,
but the searches' sums still carry that noise, so one table leaves ss_cold and ff_hot off centre:
the residual means are -0.004, +0.142 and -0.140 LSB at tt, ss_cold and ff_hot (F10). The DNL over
dies is capacitor mismatch at the carries into the MSB segment, with the trim's mean on top (F7,
F11). The power rows come from the clocked comparator, which draws no static current, and the
sequencer's root clock gate (design review record, Conversion on request and idle).

Other figures of the same run: the transistor trim in the model bench's ADC finds 15 and 15 at tt (word 12), 16 and 16 at ss_cold (word 11) and 15 and 15 at ff_hot (word 12); the model's noiseless searches on the nominal die find 15 and 16, 16 and 16, and 15 and 15 (words 11, 11 and 12). The fractional code error (code plus its residue, after the endpoint fit) at the adc bench's 8 inputs, -0.7 V to +0.7 V in 0.2 V steps, is 0.080, 0.039 and 0.206 LSB at tt, ss_cold and ff_hot. Over the 10 seeds of the trim bench
the search codes run from 10 to 21, the untrimmed bridge error from -1.62 to -1.49 LSB, and every seed trims to word 11 or 12. Over 1,000 drawn and trimmed dies the model gives DNL median 0.274, 0.249 and 0.340 LSB (worst
0.829, 0.846 and 0.969 LSB), INL median 0.207, 0.213 and 0.246 LSB (worst 0.466, 0.484 and 0.658 LSB) and, over the first 200 dies, SNDR
median 59.55, 59.66 and 59.22 dB (worst 58.36, 58.61 and 57.92 dB) at tt, ss_cold and ff_hot; the trim residual has a 99th
percentile of 0.229, 0.305 and 0.374 LSB. Each transition level is found within 1 uV (0.0006 LSB) by the model's
own conversions. signoff notes that the operating points of the adc, sampler and switch_stress
decks converge only through ngspice's transient fallback; each of those benches measures only
after a settling interval (the reset and the trim, half an input period, or 1 us with `sample`
off). Every deck runs with a 1 TOhm shunt on each node (`rshunt`), because the input gate's clock
doubler stopped the trim bench's operating point outright on one seed.

![bridge error against trim word, and the trim over 1,000 dies](doc/plots/bridge_error.png)
![codes against input](doc/plots/transfer.png)

The plots of the datasheet are made by `make plots` (scripts/plots.py) from
`data/dac_weights_tt.txt` and the runs of the last `make signoff`; the committed ones come from
the sign-off folder of the clean-clone CI run above (`scripts/plots.py --run` pointed at it).

## Set-up and use

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45 with
d_cosim, Verilator, Icarus Verilog, Magic, KLayout with its Python module (`$PYTHON_EXE`), Yosys and
OpenROAD with the stock flow in `$FLOW_HOME`, Python 3 with pytest, numpy and matplotlib, and the
IHP SG13G2 PDK in `$PDK_ROOT`. On a fresh machine with these tools, two commands do all the
set-up, each building what it needs (the Python packages where missing, the sequencer's d_cosim
model, the drawn arrays):

```
make adc     # the main job: the whole ADC at tt
make test    # the tests
```

Both were run so on a clean clone with an empty HOME and no pytest installed, before the switch and
trim-table changes of the design review's F8 to F11 (`make test` then passed 236 tests). The
clean-clone CI run of the results table passes 359. `.ci/run` also installs the apt packages,
builds everything from source, runs the tests and signs off every configuration.

| command | what it does |
|---|---|
| `make adc` | main job: installs the Python packages where missing, builds the sequencer's Verilator model for d_cosim and the drawn arrays, and runs the whole ADC at tt, printing the trim word, the two search codes and the codes of the 8 inputs |
| `make test` | the tests: the measurement code, the model fit, the flow bench's report parsers, the trim-table script, the rule check, the sequencer's testbench around the model and its Icarus reset test |
| `make model` | builds the real-number model with the sequencer in Verilator (build/model/model_tb), which the model bench runs |
| `make layout` | draws main_dac and cal_dac from the kit's cap_cmim generator into build/layout/ |
| `make flow` | runs the sequencer through the kit's stock OpenROAD flow into build/flow/ (the `flow` bench also times it and takes its power) |
| `make rules` | the project's own check of the kit rules LU.b and wide-line spacing on the drawn arrays |
| `make signoff` | `signoff run signoff/badger_trim.toml`, every bench at every corner (about 23 minutes on 8 cores) |
| `make plots` | the datasheet's curves from the last `make signoff` |
| `make sim BENCH=trim CORNER=ss_cold` | one bench at one corner |

Only a last line of `SIGNOFF PASS` is signed off. main_dac and cal_dac end in `SIGNOFF PASS`;
badger_trim ends in `SIGNOFF OPEN` on the own row trim_residual_mean of `signoff/pending`, so it
is not signed off.

Design runs outside CI, recorded in `doc/design_review.rst`: `make dac-weights` (E for every trim
word, Cb/Cu, the search step, removal weights, alpha and trial settling, with the arrays
extracted), `make trim-searches CORNER=...` (the trim searches of 100,000 model dies at a corner,
summed into `data/trim_searches_CORNER.txt`, after `make sim BENCH=model CORNER=...`), `make
trim-table` (regenerates `rtl/trim_table.svh` from the three `data/trim_searches_*.txt`),
`make gate-charge` (comparator gate charge against input), `make headroom` (the clocked preamplifier's
pair and tail at the decision, ss_cold, 1.05 V), `make plate-leak` (floated cal plates over 1,001 conversions
at ff_hot), `make model-die` (fits the die of the sequencer's testbenches,
tests/cases/model_die_tt.txt, to the model bench at tt), `make dnl-unit` (DNL and INL over the
model's 1,000 dies with every capacitor one, two and three times its area, and with the MSB-side
unit twice its area and the bridge resized, after `make sim BENCH=model`) and `make layout-plots` (the layout pictures below). `benches/crossings.toml` holds the
three crossing corners outside CI, for switch_stress and the blocks' shortest benches.

## Blocks

| cell | file | contents |
|---|---|---|
| sample_switch | spice/sample_switch.spice | clock-bootstrapped NMOS input gate (Abo and Gray): a 100 fF boot capacitor recharged through an NMOS whose gate a clock doubler lifts, the boot-to-gate PMOS turned off from the clock side, a cascoded gate discharge, and a gate load that sets the drive near 0.8 vdd; transmission gates vcm to top (cm), top to comparator (iso), vcm to comparator (hold) |
| main_dac | spice/main_dac.spice | both arrays: b9..b5 on the top plate (13 Cu of b9 there, 3 Cu behind iso), bridge Cb = 1.31 Cu (6.41 um), b4..b0 and Ct on the LSB node, Cu = 47.9 fF; drawn |
| cal_dac | spice/cal_dac.spice | 16, 8, 4, 2, 1 u on each LSB node, u = 12.9 fF (0.26 LSB a search step); drawn |
| ref_driver | spice/ref_driver.spice | bottom-plate inverter from vrefp to vrefn |
| ref_tristate | spice/ref_tristate.spice | separately gated pull-up to vrefp and pull-down to vrefn |
| comparator | spice/comparator.spice | clocked integrating PMOS-input preamplifier fired into an NMOS-input latch (double-tail latch-type sense amplifier, Schinkel et al.), tail cut after the decision, NOR output latch; no static current |
| sar_adc | spice/sar_adc.spice | the level above: both arrays, 22 drivers, 12 tristates, the comparator, a kit buffer on each of the 55 controls, and the estimated route loads outside the arrays (array_routes) |
| sar_sequencer | rtl/sar_sequencer.sv | trim, trim map (rtl/trim_table.svh, generated), SAR conversion, output register; five register groups behind kit clock gates (rtl/clock_gate.sv) |
| sar_adc_model | model/sar_adc_model.sv | real-number model of every analog block: each side's capacitor network solved by charge conservation on every control change, kT/C, comparator offset and seeded noise, the sampler's tracking error |

The sequencer reaches the circuit in ngspice through d_cosim. Its wrapper
(`rtl/sar_sequencer_cosim.sv`) has one input vector and three output words of at most 32 bits, and
`benches/sequencer_io.inc` bridges them to the buffers of `sar_adc`.

## Layout

`layout/arrays.tcl` places every unit as its own instance of one cap_cmim cell from the kit's
generator, with P and N columns interleaved so that every bit of two or more units has its
centroid at the array's centre, and a ring of dummies whose plates are tied to vss. Each column's
top plates share one TopMetal2 strap to the top-plate buses in the north, and each unit's bottom
plate drops into the channel beside its column and runs south to the bottom-plate buses, between
vss lines, so top-plate and bottom-plate lines never cross. The unit and bridge sizes are read
from the schematics. Extracted at tt, each top plate carries about 57 fF to ground and 3 fF to its
own LSB node besides the bridge.

![main_dac layout](doc/plots/main_dac_layout.png)
![cal_dac layout](doc/plots/cal_dac_layout.png)

## Operation

A sample takes 16 clocks. The top plates track the inputs for four clocks at mid code while the
comparator inputs are held at vcm. Sampling opens on the rising edge of clock 4, hold opens half a
clock later and iso closes on clock 5, so the comparator's input pair starts and ends every
conversion balanced. Ten decisions follow, one a clock on the falling edge, and clock 15 loads
`data`, raises `valid` for one clock and returns the DAC to mid code; iso stays closed until hold
closes at its falling edge, so the comparator node follows the top plate back. The code grows with `vinp - vinn`, and 1 LSB is 1.5625 mV.

After reset the trim takes 14 clocks in two passes of seven. Each pass pre-charges the top plates
to vcm and the LSB node to a reference, opens cm and the LSB reset on the falling edge of its first
clock, swaps b5 against the LSB side on the rising edge of the second, and searches the cal array
for five clocks from mid code. The cal array is pre-charged at code 22 (PREBIAS) so that the
nominal null sits at mid code. Pass B mirrors the swap, the cal drive and the decision sense, so pass A finds E - Vos
and pass B E + Vos. The trim word is the table entry for the sum of the two codes. It floats the cal
capacitors that it removes, drives them again at clock 0 of every conversion and floats them at
clock 1, so that a long hold cannot leak them past the rails, and holds until the next reset. At
tt the nominal die finds 15 and 15 and trims with word 12, which leaves 0.172 LSB (datasheet,
Start-up trim).

After the trim the ADC converts on request. `start` is sampled at each rising clock edge, and a
conversion begins at the edge after the one that captured it high: sampling 5 clocks and `valid` 16
clocks after that edge. With `start` held high (as in every specification bench) the conversions
follow back to back at 100 kS/s. A request captured during clocks 0 to 14 of a conversion is
ignored, one at clock 15 starts the next conversion back to back, and one during the trim is kept
until the hand-over. In idle the input switches are off, the comparator draws only leakage, every
cal plate and LSB node is driven at its conversion-start level, the trim word is held, and in the
sequencer only the root clock gate sees the clock, which may also be stopped. At tt a conversion
costs 49.9 pJ (8.47 analog, 41.39 logic) and idle 0.128 uW with the clock running or
0.102 uW with it stopped, so the ADC draws 0.178 uW at 1 kS/s. With the 59.7 dB SNDR of the
model's nominal die at tt, the Walden figure of merit is 64 fJ a step at 100 kS/s and 224 fJ a
step at 1 kS/s (datasheet, Modes).

![power against sample rate at tt](doc/plots/power_rate.png)

Three of the sixteen b9 units sit behind iso. They switch with b9 but never sample the input, so the
DAC can cancel more than the sampled charge and the full 1.6 Vpp converts without clipping (codes 14
and 1009 at -0.8 V and +0.8 V at tt).

## Run times

Wall time of each run in the sign-off run of the clean-clone CI run (`signoff run
signoff/badger_trim.toml` on 8 cores), with every run of the configuration sharing the cores (the
model bench runs two processes, the flow two threads), from the times of each run folder's files.
Every ngspice run uses one thread, so its CPU time is within a few percent of its wall time when
the cores are not oversubscribed.

| bench | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|
| adc | 2,113 s | 2,138 s | 2,015 s | one per corner |
| model | 1,301 s | 1,287 s | 1,330 s | one per corner, the transistor ADC on 8 inputs beside the block runs (the comparator offset deck on 30 seeds and the nominal die among them) and the exact transition levels of 1,000 dies with 200 sines |
| trim | 101 to 152 s each | | | 10 seeds at tt |
| trim_nominal | 197 s | | | tt only |
| comparator_noise | 70 s | 76 s | 79 s | one per corner, a transient of the comparator for its window and gain, then .noise |
| comparator_offset | 12 to 25 s each | | | 30 seeds at tt |
| power | 398 s | | 392 s | tt, and ff_hot for the idle power |
| idle | 632 s | 634 s | 595 s | one per corner |
| sampler | 90 s | 85 s | 83 s | one per corner |
| switch_stress | 236 s | 207 s | 213 s | one per corner |
| flow | 501 s | | | once, no corner |
| logic | 140 s | | | once, no corner |
| faults (six) | 632 s in all | | | each on one thread: switch_pull_up_missing (630 s, switch_stress at every corner), comparator_enabled_in_idle (439 s, power at tt), boost_capacitor_small (258 s, sampler at every corner), lsb_route_in_picofarads (195 s, trim_nominal), the two logic faults on the logic bench (158 s and 139 s) |
| whole run | spec rows 2,220 s, faults 632 s | | | |

`signoff run` of main_dac and of cal_dac takes about 20 s each and `make test` about 120 s in this
run; `make layout` takes under a second, building the d_cosim model about 15 s and the model's
Verilator binary about 150 s (timed in earlier runs). The whole of `.ci/run` on a clean clone
(HOME empty, shared/ beside it) of 201ba32 took 53 min 53 s wall and 314 min 38 s CPU on 8 cores
(user 18,744 s, system 94 s): over the 30 minutes and 180 CPU-minutes that CI allows. The benches
are those of the run of 9e84c95, which took 37 min 48 s and 224 CPU-minutes on the same machine
a day earlier; the last run within the budget, of the commit before issues 23 and 24 less one
test, took 24 min 47 s and 146 CPU-minutes on the machine of that run. This machine's speed
varies by a factor of about 2 (failure log). The adc bench, one ngspice thread through 324 clocks,
sets the wall time; with it over 30 minutes a corner, the sign-off configuration sets patience = 2
so that it finishes inside its time-out.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the circuits, one block a file |
| rtl/ | the sequencer, its clock gate, its d_cosim wrapper and the generated trim table |
| model/ | the real-number model and its testbench of records |
| flow/ | settings and constraints of the stock OpenROAD flow (scripts/flow.sh runs it) |
| benches/ | ngspice decks of the benches and design runs, and their shared includes |
| python/badger_trim/ | measurements (code error, ripple shift, bridge error, power, SNDR, DNL), the model fit, and the trim, model, logic and flow benches |
| scripts/ | trim searches and trim-table generator, DAC figure extraction, the unit-size design run, the kit-rule check, datasheet and layout plots |
| layout/ | the Magic script that draws main_dac and cal_dac |
| data/ | the trim searches that the trim table is generated from, and the DAC figures of make dac-weights |
| tests/ | unit tests, the sequencer testbenches (tests/sequencer/), test inputs (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configurations (badger_trim, main_dac, cal_dac), the locked limits and the pending list |
| doc/ | design review record, failure log, plots |
