* comparator: clocked integrating PMOS-input preamplifier, latch fired by its outputs, NOR output latch
* Topology after the double-tail latch-type sense amplifier (Schinkel et al., "A Double-Tail
* Latch-Type Voltage Sense Amplifier with 18ps Setup+Hold Time"), mirrored for a PMOS input pair.
* Neither stage draws current while latch is low.

.subckt comparator inp inn latch comp vdd vss

* latch clock inverter
* Small, since it drives only the tail switch and the two drain resets.
xmli_p latchb latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmli_n latchb latch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail switch
* Long and narrow, so that it limits the pair to a few uA in triode instead of handing it the full
* supply. The pair then integrates in weak inversion, where the gain per volt of swing is highest.
xmt cs latchb tail vdd sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail cut
* Once either latch output has fallen, its inverter turns one of these off, so the drains stop
* charging towards vdd for the rest of the half clock. Wide against xmt, so that they add little
* to the tail's resistance before the decision.
xmcp tail opb tail_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcn tail_mid onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* The n-well is tied to cs to remove the body effect. WL = 12.5 um2 gives 0.9 mV offset sigma, and
* L = 1 um keeps the width, and with it the Miller overlap, small.
xmp dp inp cs cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u
xmn dn inn cs cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u

* neutralization
* Overlap-only devices from each input to the opposite drain cancel most of the pair's Miller
* capacitance. Half the pair width matches its drain overlap, and minimum length keeps the gate area small.
xmnp dn inp dn cs sg13_lv_pmos w=6.2u l=0.13u ng=1 as=2.11p ad=2.11p ps=13.1u pd=13.1u
xmnn dp inn dp cs sg13_lv_pmos w=6.2u l=0.13u ng=1 as=2.11p ad=2.11p ps=13.1u pd=13.1u

* integration capacitors
* About 40 fF of MIM beside the latch input gates sets the charge per volt of swing, which with
* the pair's gm/I sets the noise. Smaller raises the noise, larger the energy per decision.
xcdp dp vss cap_cmim w=5u l=5u
xcdn dn vss cap_cmim w=5u l=5u

* drain reset
* Minimum devices clear about 60 fF from vdd in about a nanosecond, far inside the reset half clock.
xmrp dp latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrn dn latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch inputs
* They fire the latch when dp or dn nears the NMOS threshold, well below cs, so the pair is still in
* saturation at the decision. W/L = 1/8 holds off the firing to about 0.5 V, which lets the pair
* integrate to a gain near 7 and halves the crowbar through the latch against W/L = 4.
xlip xp dp vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlin xn dn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch input integration capacitors
* About 14 fF on xp and xn lengthens the latch inputs' own integration, which lowers their noise and
* delays the firing further. Without them the latch part of the noise was 0.14 mV at ff_hot.
xcxp xp vss cap_cmim w=3u l=3u
xcxn xn vss cap_cmim w=3u l=3u

* cross-coupled pair
* L = 0.4 um for matching, since the integrator gain divides their offset only once. 1 um width
* keeps op and on light, so the regeneration takes well under the half clock.
xlnp op on xp vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnn on op xn vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpp op on vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn on op vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch precharge
* Minimum size, since they only restore op, on, xp and xn within the reset half clock.
xpop op latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpon on latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpxp xp latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpxn xn latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
* The latch outputs see only these equal loads. A NAND pair on op and on loaded the side that had
* switched last with its Miller capacitance, which gave the comparator several mV of memory at ff_hot.
xiop opb op vdd vss sg13g2_inv_1
xion onb on vdd vss sg13g2_inv_1

* output latch
* both inverter outputs sit low in reset, which is the hold state of a NOR pair
xnorq comp opb compb vdd vss sg13g2_nor2_1
xnorqb compb onb comp vdd vss sg13g2_nor2_1

.ends comparator
