Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures are
from schematic runs at tt unless the entry names another corner.

Sequencer never clocked in d_cosim
----------------------------------
The whole-ADC bench ran to the end with every switch control flat. The d_cosim input list maps its
first node onto the most significant bit of the input vector, so ``[clk rst_n comp]`` put the clock
on ``comp``. The bench now lists ``[comp rst_n clk]``.

d_cosim output port wider than 32 bits
--------------------------------------
The stock vlnggen shim emitted ``VL_DATA(W,out,81,0,3)`` for an 82-bit output, which does not
compile, and its ``1 << i`` would also break a 64-bit port. The wrapper has three output words of at
most 32 bits, declared ascending so that the node list runs in the packed order.

vlnggen output name with SystemVerilog sources
----------------------------------------------
vlnggen takes the library name only from a ``.v`` argument, so with ``.sv`` sources it wrote a
hidden ``.so``. The Makefile renames it to ``sar_sequencer_cosim.so``.

hold dropped between reset release and the first trim clock
-----------------------------------------------------------
The falling-edge half of ``hold`` was 0 in the idle state, so hold would have opened at a falling
edge before the trim started. It now stays on while idle.

Outputs zero before the first clock edge in reset
-------------------------------------------------
Verilator starts every register at zero, and the asynchronous reset only acts on an edge of
``rst_n``. Until the first rising clock edge the outputs are zero (tristate mirrors intact) rather
than the safe state. The benches hold reset for two clock edges before releasing it.

StrongARM decided the wrong way at coarse time steps
----------------------------------------------------
With the default trtol of 7 and 1 ns steps, the latch resolved a 1 mV input the wrong way. At 0.2
ns and 0.05 ns steps it was right. The comparator's offset and noise decks set ``.option trtol=1``,
which costs about 10% CPU.

Comparator input capacitance over budget
----------------------------------------
A 25/0.5 um input pair gave 152 fF per side at tt, mostly Miller charge on the drain overlap. A
12.5/1 um pair gave 108 fF at tt and 116 fF at ff_hot, still over the 110 fF budget. Cross-coupled
overlap devices (6.2/0.13 um, drain and source on the opposite preamplifier output) cancel most of
the Miller charge and give 65 fF at tt and 73 fF at ff_hot.

Comparator offset over budget
-----------------------------
With 250 kOhm loads (preamplifier gain 7) and small latch devices, the offset sigma over 30 seeds
was 1.32 mV against the 1.2 mV budget. 350 kOhm loads and larger latch devices (8/0.4 um inputs,
2/0.4 um cross-coupled pair) brought it to 0.96 mV.

Forced-trim bridge error read through a clamped plate
-----------------------------------------------------
The first trim bench measured E with the trim word applied in pass A's polarity, where the LSB node
is pre-charged to vrefp and falls at the swap. A cal plate floated at vrefn then went about 0.5 V
below ground, the tristate NMOS conducted, and the removed capacitor was partly back on the LSB
node. At tt it read -0.70 LSB for trim word 12, where the DAC bench gives +0.09 LSB. The forced
measurement now uses pass B's polarity, which moves the LSB node up from vrefn as conversion does,
and reads +0.087 LSB.

DAC bench found no operating point
----------------------------------
With ``.option abstol=1e-15`` gmin and source stepping failed, and ngspice fell back to a transient
operating point that ran for more than ten minutes. The deck keeps ``reltol=1e-5 vntol=1e-7`` and
the default abstol.

Control vectors lost between transients
---------------------------------------
Each ``reset`` and ``tran`` makes a new plot current, so vectors made with ``let`` before it were
gone afterwards ("no such variable"). The DAC bench carries values between runs in ``set``
variables and loops over the trim words with ``foreach``.

Nominal null at the wrong trim word
-----------------------------------
With the bridge at 6.23 um, E0 was -1.94 LSB and the null fell near word 10. A floated cal
capacitor keeps about 1.5 fF of bottom-plate parasitic in series, so one unit removes 0.167 LSB
rather than about 0.2. A 6.19 um bridge (Cb = 1.22 Cu) gives E0 = -2.30 LSB and the null between
words 11 and 12, clear of the 15 to 16 carry.

Sample gate oversized
---------------------
At 4 um per device the sampling gate injected -0.93 mV at ff_hot, single-ended. At 2 um the
injection halved and tracking still settles to 3e-4 LSB within 310 ns at ss_cold.

DAC settling at ff_hot over its budget
--------------------------------------
A full-scale b9 step settles to 0.113 LSB after 250 ns at ff_hot, against the plan's 0.1 LSB budget
(0.082 LSB at tt, 0.056 LSB at ss_cold). With a 100 fF stand-in for the comparator the figure is
0.005 LSB. After a large trial the comparator's common-source node, which also carries the pair's
n-well, slews about 0.2 V over 300 ns and couples onto the floating top plates through the pair's
gate capacitance. This is open. The whole ADC still meets its code-error row at ff_hot, and the two
b9 units now behind iso add charge on the comparator node that was not there when this was measured.

ADC clipped inside the full scale
---------------------------------
The first whole-ADC run gave 662 codes a volt at tt, 3.5% above 640, so the converter ran out of
DAC range at about +/-0.77 V and +/-0.8 V would clip. The top plate's own parasitics (wiring, switch
junctions, the bridge branch) sample the input but never switch. Two of the sixteen b9 units were
moved behind iso, where they switch with b9 but never sample. The gain fell to 621 codes a volt and
+/-0.8 V gives codes 16 and 1008 at tt.

Floated cal plates drift over a long hold
-----------------------------------------
The first cut drove the removed cal capacitors once, at clock 0 of the first conversion, and then
left them floating until the next reset. At ff_hot an N plate floated at vrefp leaks about 14 pA
through its off ref_tristate, whose NMOS is off by only 0.1 V. Over 1,000 conversions the 1-unit
plate fell from 0.93 V to 0.29 V, and a full LSB field then pushed the plates to -0.19 V, where the
NMOS conducts and the removed capacitor is partly back on the LSB node. The sequencer now drives
the removed plates again at clock 0 of every conversion and floats them at clock 1, both under the
LSB-node reset (``make plate-leak``).

Plate-leak deck ran for eight minutes
-------------------------------------
With ``tran 20n`` over 10 ms ngspice took 500,000 steps for a deck of a few devices. The PWL
sources already give every edge as a breakpoint, so the deck now asks for 200 ns steps and runs
in under four minutes. Its first version also lost its labels, because ngspice expands
``$prefix""n0`` literally and its ``if`` does not compare strings. The loops now index the copies
by number.

Trim table out of step with the drawn array
-------------------------------------------
Extraction added about 75 fF to ground on each LSB node, beyond the estimate, and the floated cal
plates keep their extracted bottom-line wiring in series. With the 6.19 um bridge E at the search
fell from -2.30 to -3.44 LSB, the whole trim range shrank from 7.1 to 5.5 LSB, and the nominal null
moved to word 22, next to the 0.49 LSB step from word 23 to 24. A 6.41 um bridge raises E by
1.9 LSB (0.43 LSB a fF) and puts the null between words 11 and 12 again, where the steps are 0.12 to
0.25 LSB. The table was generated again from the extracted figures.

Behavioural array out of step with the trim table
-------------------------------------------------
The sequencer testbench's array model removed 0.25/1.3 LSB for every floated cal unit, a binary
scale. Once the table came from the extracted array, whose removal weights are far from binary,
the model kept 0.85 LSB after a trim at E = -3 LSB and three codes missed the ideal ones. The model
now reads E(t) - E(0) for every trim word from the same figures that the table is generated from.

Full scale clipped with the arrays extracted
--------------------------------------------
The drawn top plates carry about 57 fF to ground, against the 30 fF estimate, and the wider
sampling gate adds its junctions. All of it samples the input and never switches, so the gain rose
from 621 to 641 codes a volt at tt and +0.8 V gave code 1023 (range margin 0). A third b9 unit now
sits behind iso, moved from the top plate to the comparator node. It switches with b9 but never
samples, and the layout moves it from the column next to the centre into the comparator column,
so b9 keeps its place in the array.

Stale cells drawn over in the layout
------------------------------------
Magic's ``load`` read the .mag of an earlier run, so the new geometry was painted over the old and
LVS found top_p shorted to top_n and bp9 to bp8. The script now deletes the .mag files in
build/layout before it draws.

Cal bottom-plate lines too heavy
--------------------------------
With bit lines at 0.6 um pitch and full-width buses, calp4 carried 82 fF and calp0 22 fF. A floated
cal capacitor keeps that in series, so removal0 fell to 0.067 LSB and the trim range to 5.2 LSB. A
1.0 um line pitch, a 2.0 um bus pitch and buses that span only their own lines brought these to
55 fF and 6.7 fF.

Top plates over their wire estimate
-----------------------------------
Full-width TopMetal1 buses, each between vss shields 1.64 um away, gave top_p 126 fF, 82 fF of it to
vss. Short buses spaced 4 um apart, with the top-plate buses nearest the array, brought it to
85 fF in all and 57 fF to ground.

Bridge grown into its bottom-plate tap
--------------------------------------
The 6.41 um bridge broke TopMetal1 space (TM1.b, 1.64 um) to the strap of its own bottom-plate
tap, which was placed for a 6.19 um plate. Moving the tap down broke the same rule against the
buses below it. The bridge now moves up by its growth, and the taps stay where they were.

Noise deck without an operating point
-------------------------------------
With sample, cm and hold off, the top plate of the noise deck had no DC path, gmin and source
stepping failed and the top plate sat at 0.15 V. A 100 MOhm resistor to vcm now holds it there. At
1 GOhm switch leakage left it 28 mV off vcm at ff_hot. Its pole is near 1 kHz and its share of the
noise is 0.012 mV.

Per-device noise totals of the kit's compiled models
----------------------------------------------------
For the kit's OSDI devices ngspice's per-device totals are not the power sum of their sources (1.3
to 1.4 times too high), and their sum gave 2.0 mV against a 1.53 mV output total. The noise post
script sums the individual sources and checks them against the total within 1%.

Latch noise band too narrow
---------------------------
The latch's drain nodes have a pole near 9 GHz, so integrating to 10 GHz missed about half of the
latch's noise power. Both noise runs now integrate to 100 GHz, which raised the preamplifier part
by only 1.5%.

Wide-line spacing hidden by shielding
-------------------------------------
KLayout's separation check with shielding on found no space between two wide lines, because a
line's own edges shield it. The project's rule check runs it with shielding off.

Wide transmission gate for the sampler
--------------------------------------
A 16 um transmission gate in two fingers tracked at -73 dB at ss_cold (-69 dB at 1.05 V), but it
leaked 920 pA at ff_hot into an input at 0.1 V, about 3 LSB differential over one conversion. Its
charge injection left 0.156 LSB after a line fit and it slowed the buffer edges 5 to 9 times. In
the kit model two fingers also leak 1.8 times as much per um as one. The input gate became a
bootstrapped 1 um NMOS.

Bootstrap lost its boost while tracking
---------------------------------------
The first bootstrapped gate lost about 3 nA from its boost capacitor at ff_hot, mostly through the
recharge and pass pull-up devices at 0.13 um. Over the sampler bench's 90 us of continuous tracking
the boost fell to 0.73 V and THD rose to -84 dB. Both devices are now 0.4 um long (-99 dB). A longer
gate discharge device made it worse (-48.8 dB), so it stays at 0.13 um.

Sampler record one sample short
-------------------------------
The sampler post script's coherence tolerance of 1e-3 cycles was wider than one time step (1/2048
of a cycle), so a record one sample short passed. The tolerance is now 1% of a time step, with a
test.

Gate-charge bench never charged the boost capacitor
---------------------------------------------------
The gate-charge bench turned sample on at time zero, so the bootstrapped gate's boost capacitor
never charged and ss_cold read 194.6 LSB. Sample now starts off for 100 ns, as in the hold clocks
of a conversion, and the figure is 0.176 LSB.

Model branches shifted under Verilator
--------------------------------------
The first model build gave a different trim word in Verilator (0) than in Icarus (3) on the same
parameter file. Its die draw filled the branch table with ``branch_cap[side][b++] = ...``, whose
increment Verilator and Icarus order differently against the right-hand side, and a parameter
``cap_lsb_par`` matched the pattern ``cap_lsb%d`` in Verilator's ``$sscanf``. The table is now
filled by fixed index and every name is compared whole. Both simulators then give the same
decisions to the microvolt.

Model counted tristate shorts that never settle
-----------------------------------------------
The N-side tristate controls are mirrors of the P-side flops and change one delta cycle later, so
the first model solved the network between the two and counted nine pairs of devices on together.
The model now solves 10 ps after a control change, once every control of that edge has arrived.

Model fit stopped on the dummy ring
-----------------------------------
The first fit read every capacitor of main_dac and cal_dac by its two nets and stopped on the
dummies, which sit between vss and vss at two sizes in the extracted netlist. Capacitors with both
ends on one net are now skipped.

Model weights read before the DAC had settled
---------------------------------------------
The model bench's DAC deck first read each step 60 ns after the plates moved. At ss_cold that left
b0 8% low, b9 1% high and alpha 0.5% high, so the model's codes jumped by 7 LSB at mid scale and
missed the transistors' codes by up to 7 LSB (SNDR 44.6 dB), while tt and ff_hot agreed. Each
reading now waits 280 ns, as long as a conversion's decision does, and a 500 ns wait changes no
step by more than 0.05%. The model agrees within 1 LSB at every corner.

Clock gates kept reset from the gated registers
-----------------------------------------------
With the register groups behind kit clock gates, the Verilator model in d_cosim left ``sample``
unreset for one clock after start-up, because Verilator never sees ``rst_n`` fall at time zero and
the gated registers only take their reset value on a clock edge that the closed gate held back.
Every gate now also opens while ``rst_n`` is low.

Sequencer too hungry for the power budget
-----------------------------------------
The first cut's sequencer (86 flip-flops, no clock gating) took 16.7 uW at 1.6 MHz in the stock
flow with the logic bench's activity, against 20 uW for the whole ADC with 4.2 uW of analog power.
Registers that held the same state twice were merged, five idle register groups were put behind
the kit's clock gate, and the clock tree was built from small buffers without insertion delay:
3.78 uW with 59 flip-flops.

Bootstrap drained its own boost capacitor at every sampling edge
----------------------------------------------------------------
At ff_hot ``pass`` was dragged to -0.40 V and ``base`` to -0.33 V just after ``sample`` fell, so
``xmsw`` stayed on while the gate discharged and ``boot`` followed the gate down to 0.5 V. The
vdd side of ``xmch``, whose n-well is ``boot``, was forward biased by 0.82 V at every sample, and
``xmpd`` saw 1.61 V. No SPICE substrate shows the injection. The new switch_stress bench measured
0.817, 0.752 and 0.683 V of junction bias at ff_hot, tt and ss_cold. The cause was the turn-off
path: ``xmpu`` could only pull ``pass`` up once the gate had fallen below ``boot``, and ``xmsw``
held the two together. A capacitor from ``sample_b`` now kicks ``pass`` up at the edge, a cascode
protects ``xmpd``, ``base`` falls through a weak device and is held at vss for about 100 ps after
tracking starts. The attempts and the figures left are in the design review record (F6).

Comparator node kicked past the rails at the end of every conversion
--------------------------------------------------------------------
The switch_stress bench found ``cmp_n`` at -0.14 V (``cmp_p`` at 1.19 V) for the last half clock
of each conversion at ff_hot. iso opened on the same edge as the DAC returned to mid code, and
the three b9 units behind iso, now on a floating node, kicked it by about 0.65 V until hold closed
half a clock later. The iso PMOS then saw 1.46 V for 310 ns. iso now stays on until hold closes
at the falling edge of clock 15, so the comparator node follows the top plate back to its sampled
level.

Top plate dragged below ground when the DAC returned to mid code
----------------------------------------------------------------
With a 0.1 V input at ff_hot the top plate fell to -0.04 V for about 2 ns at clock 15. The one
driver of b9 (16 units) could not hold its plate while the other plates fell, so the b9 plate
dipped by 0.45 V and took the top plate past its final level. b9 now has four drivers and b8 two,
which keeps the top plate above 40 mV.

Four-inverter delay stopped the operating point
-----------------------------------------------
A chain of four minimum inverters as the delay for ``xmbk`` left ngspice without an operating
point at tt ("timestep too small" after gmin and source stepping), although ff_hot converged. Two
inverters with a small capacitor on the middle node give the same delay and converge.

Repeated time points in the switch record
-----------------------------------------
ngspice writes some breakpoints twice in a ``wrdata`` record, and the first switch_stress post
script refused the record because time did not rise. A repeated time point now keeps its last
value, and time that runs backwards still fails.

CI past its CPU budget through one planted fault
------------------------------------------------
A clean-clone CI run took 184 CPU-minutes against 180. The planted fault
lsb_route_in_picofarads was caught by the sndr row, and a fault reruns its row at every corner,
so it ran the whole model bench three times again, each with the transistor ADC on 8 inputs
(1,059 s of faults in that run). The fault now aims at bridge_residual, which runs the trim
bench's 10 seeds at tt: both searches end at code 0 and 23.6 LSB of bridge error is left. The
faults took 312 s and the whole clean-clone run 121 min 44 s of CPU.

Bootstrapped gate a full drive above a lagging top plate
--------------------------------------------------------
The first cut of the Abo and Gray switch lifted the gate by the whole vdd above the input. When
the input swapped ends (0.1 V to 0.9 V) the switch dropped a few hundred millivolts while it
charged the array, so the gate stood 1.38 V above the top plate for 3.3 ns at tt
(switch_time_above_vdd, 0.5 ns). A gate load to ``base`` (``xcg``) takes the drive to about
0.8 vdd by charge sharing, and ``base`` is tied to the top plate as well as to the input
(``xmvt``), so that it sits between the two sides and each sees half the drop. The worst gate to
top plate voltage is then 0.95 V at ss_cold. A weaker boot-to-gate PMOS alone did nothing,
because the gate follows ``base`` through ``xcg``.

Clock doubler without a DC state
--------------------------------
The doubler's nodes ``lift`` and ``lift_b`` met only gates and capacitors, so the adc bench had
no operating point ("timestep too small"). Long, narrow diode-connected NMOS from vdd give both
nodes a DC level. Even so the operating point of a deck with a floating top plate (the comparator
noise deck at ss_cold, the gate-charge deck at tt) fails in gmin and source stepping, and the
transient fallback leaves the top plate 0.45 V off its sampled level. The deck converges with
either doubler capacitor removed, or with ``.options rshunt=1e12``, which those two decks now
carry.

First sample after power-up without drive
-----------------------------------------
The doubler is only lifted by a rising ``sample_b``. Until the first conversion has sampled once,
``lift`` sits a threshold below vdd and ``boot`` two thresholds below, so the first sample after
reset (and after an idle long enough for ``lift`` to leak down) had little drive, and the sampler
bench read -62.4 dB at ss_cold from a cold start. A third diode-connected NMOS from vdd holds
``boot`` at vdd - vth or above, and the sampler bench samples once before its record, as every
conversion after the first does.

Model blind to the wiring between floated cal plates
----------------------------------------------------
The model fitted each cal plate's parasitic from a step with that plate floated alone, and took
the plates as independent. A word of several floated plates removed up to 0.9 LSB less in the
model than in the transistors (0.16 LSB at word 12, 0.28 at 15, at tt), single bits agreeing to
0.004 LSB, so a table centred on the model left the transistor trim near +0.17 LSB. The extracted
cal_dac has up to 17 fF of wiring between neighbouring cal plates (calp3 to calp4), which acts
as a parasitic while a neighbour is driven and drops out when both float. The fit now reads the
wiring between every pair of cal plates from the netlist, keeps it as branches of its own and
takes it out of each plate's fitted parasitic. The model's E at every word then agrees with the
transistors' (make dac-weights at tt) within 0.015 LSB.

Sampling pedestal from the base tie to the top plate
----------------------------------------------------
With ``base`` tied to the top plate through a 1 um device (``xmvt``), the gate-charge error rose
from 0.090 to 0.246 LSB at ff_hot (make gate-charge, budget 0.2 LSB). At the sampling edge the
falling gate drags ``base`` down through ``xcg`` and ``xmbl`` starts to pull it to vss, while
``xmvt`` still joins it to the top plate. A copy of the gate-charge deck at ff_hot that read each
top plate before and after the edge gave a pedestal of -2.7 mV at 0.1 V in to -5.3 mV at 0.9 V,
bent in the input, against -1.0 to -1.3 mV with ``xmvt`` left out. Both base ties narrowed to 0.3
um, which keeps ``base`` midway while an input step charges the array, bring the pedestal to -1.3
to -2.6 mV and the error to 0.132 LSB at ff_hot; the stress rows do not move.

Clock tree on the ungated clock in idle
---------------------------------------
With the ``start`` capture flop on ``clk`` beside the root clock gate, CTS built a tree of three
buffers on ``clk`` for its two sinks, and OpenSTA on the gate-level idle window gave 463 nW of logic
power in idle (the buffers 194 nW, the capture flop 85 nW), over the 0.25 uW idle goal on the logic
alone. The capture flop now sits behind the root gate, whose enable takes ``start``, so in idle the
gate passes exactly the edges at which ``start`` is high. ``clk`` then has one sink, CTS builds no
tree on it, and the logic draws 120 nW in idle, 90 nW of it leakage.

Request raced into the switch group
-----------------------------------
The first cut read the captured request straight into ``sample``. STA passed (0.070 ns of hold
slack at the fast corner, on exactly that path), but the gate-level idle run missed the first
conversion after the trim. With ``start`` falling in the hand-over clock, the capture flop's new
value reached ``sample`` before its later, twice-gated clock edge. ``sample`` now reads the request
through a latch that is shut while the clock is high, which makes the path a half-clock one.
Moving the flop behind the root gate then left 0.008 ns of removal slack on ``rst_n`` at the fast
corner, and the timing repair's hold margin is now 0.2 ns.

Comparator with memory at ff_hot
--------------------------------
With a NAND output latch straight on the clocked comparator's latch outputs, every decision at
ff_hot came out 0 for inputs of +/-1 mV, although the integrated drain difference had the right
sign. The NAND input whose gate had switched last carried its Miller load, so the side that lost
one decision lost the next. An inverter on each latch output, then a NOR latch, gives both outputs
equal loads, and the trip point no longer depends on the previous decision.

Clocked comparator that fired too early
---------------------------------------
The first cut drove the latch inputs (4 um / 1 um) straight from the preamplifier's drains, so the
latch fired at a drain level of 0.23 V, with an integrator gain of 3.4 and 0.249 mV of noise at
tt. Latch inputs of 0.5 um / 4 um fire near 0.5 V (gain 7.8), and 14 fF on their own drains
lengthens their integration, which brought ff_hot from 0.261 to 0.220 mV.

Noise cross-check stopped on a clock edge
-----------------------------------------
The first transient run with seeded noise sources stopped with "timestep too small" after 320
decisions, at a clock edge that fell within femtoseconds of a step of the 2 ns noise grid. The
clock now starts off that grid, and the post counts the decisions the run reached, so a short
run fails instead of being miscounted.

Power post refused a good idle window
-------------------------------------
The power bench's post checked that the idle window starts at least a clock after the last
``valid`` edge, within 1 ns, and the valid bridge's delay put that edge 2.2 ns late. The tolerance
is now 5 ns, as in the idle bench's post, and a refused idle window leaves out only the idle power,
so the conversion figures and their rows still stand.

CI over its wall time with the power benches
--------------------------------------------
The first clean-clone run with the clocked comparator, the idle bench and the power bench by mode
took 34 min 36 s wall and 174 CPU-minutes. A planted fault runs its rows on one thread, and the
LSB-route fault ran the trim bench's ten seeds one after another (651 s), while switch_stress at
three corners took 418 s for the pull-up fault. The LSB-route fault now aims at a new row on the
trim bench's nominal die (one run), switch_stress runs at a 2 ns step limit and the idle bench at
100 ns, each of which gave the same figures as before at the corners tried.

Comparator offset through the iso gate at ss_cold
-------------------------------------------------
The comparator offset deck fed each input through 10 kOhm onto 1.5 pF at the comparator pin and
ran its 30 seeds at tt only, so it missed what the comparator sees inside the ADC: the top plate
behind the sample_switch's iso gate. With the deck rebuilt that way (the iso gate from a 1.6 pF
top plate, the 3 Cu of b9 on the comparator node, the kit buffer on latch), the sigma was 0.96 mV
at tt and 3.77 mV at ss_cold. The waveforms of the worst seed at ss_cold showed the comparator
node kicked up about 65 mV when latch rose, and held there through the integration, with 1.7 to
3.3 mV more difference than the top plates: at 1 um the iso gate (both devices near threshold at
mid supply, 1.08 V, 0 C) could not drain the preamplifier's kickback to the top plate in time. Both
iso devices widened to 4 um: the kickback falls to about 20 mV and drains within the integration,
and the sigma at ss_cold is 0.89 mV (1.72 mV at 2 um). At ff_hot the sigma is 1.59 mV at both
widths, the comparator's own. The deck now copies the two iso devices instead of the whole
sample_switch, at half the time: over 90 seeds at ss_cold the copies give 1.05 mV and the whole
cell 1.00 mV. A seed's mismatch draws follow the instances, so the two decks' 30-seed figures
differ by their sampling spread: with the copies 1.20, 1.14 and 1.38 mV at tt, ss_cold and
ff_hot, and 3.39 and 1.80 mV at ss_cold with 1 um and 2 um devices.

CI over its budget with the offset deck in the model bench
----------------------------------------------------------
The first clean-clone run with the offset deck driven as in the ADC took 40 min 5 s wall and 243
CPU-minutes: the model bench ran the deck (the whole sample_switch, 573 s) on 30 seeds at each
corner beside its transistor ADC. With the two iso devices copied in place of the cell (8.6 s a
seed against 18 s) and the model built at -O2, the next run took 37 min 48 s and 224
CPU-minutes, still over the 30 minutes and 180 CPU-minutes. This machine runs the unchanged adc
bench in 1,483 to 1,546 s, against 934 to 977 s in the last run inside the budget, and a
clean-clone run here of the commit before this change (98e0bfa) took 35 min 60 s and 215
CPU-minutes. Not mended here: the CI time stays open.

CI red by the adc bench's time-out
----------------------------------
Two clean-clone runs of 140fefa (a change to the documents only) failed: the adc bench ran past
its 30 minutes at all three corners, so function_typical, function_corners, supply_ripple and
full_scale_range gave no value. Every other bench of the first run ran 1.3 to 2 times longer than
in the run of 9e84c95 (model 1,312 to 1,329 s against 969 to 998 s, trim 130 to 169 s against 81
to 97 s, flow 529 s against 336 s, faults 612 s against 330 s), and the whole run took 54 min 44 s
wall and 298 CPU-minutes. The cause is the machine: the same single-thread Python loop took 1.5
to 2.9 s from one run to the next with nothing else running. Mended: patience = 2 in the sign-off
configuration, so every time-out is twice its minutes and the adc bench finishes. The CI time
stays over its budget on this machine.
