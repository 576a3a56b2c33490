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
