* comparator: PMOS-input preamplifier, StrongARM latch, NOR output latch

.subckt comparator inp inn latch comp vdd vss

* bias
* About 1 uA at tt. The bias and load resistors share the rhigh sheet, so the load drop tracks the bias.
xrb pbias vss vss rhigh w=0.5u l=270u
xmb pbias pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* tail
* Two copies of the bias device give 2 uA. W/L = 10 keeps the saturation voltage near 0.1 V.
xmt1 cs pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmt2 cs pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* input pair
* The n-well is tied to cs to remove the body effect, so the pair works near weak inversion at a low
* source-gate voltage and leaves the tail its headroom. WL = 12.5 um2 gives 0.9 mV offset sigma, and
* L = 1 um keeps the width, and with it the Miller overlap, small.
xmp dp inp cs cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u
xmn dn inn cs cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u

* neutralization
* Overlap-only devices from each input to the opposite drain cancel most of the pair's Miller
* capacitance. Half the pair width matches its drain overlap, and minimum length keeps the gate area small.
xmnp dn inp dn cs sg13_lv_pmos w=6.2u l=0.13u ng=1 as=2.11p ad=2.11p ps=13.1u pd=13.1u
xmnn dp inn dp cs sg13_lv_pmos w=6.2u l=0.13u ng=1 as=2.11p ad=2.11p ps=13.1u pd=13.1u

* loads
* 350 kohm for a gain near 8.5 and an output common mode near 0.35 V
xrlp dp vss vss rhigh w=1u l=247u
xrln dn vss vss rhigh w=1u l=247u

* latch clock inverter
xmli_p latchb latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmli_n latchb latch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* StrongARM
xsat st latchb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* latch devices sized for offset, which the preamplifier gain divides by about 8
xsip xp dp st vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xsin xn dn st vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xscp op on xp vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscn on op xn vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnp op on vss vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnn on op vss vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset
xsrop op latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsron on latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrxp xp latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrxn xn latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
* both StrongARM outputs reset low, which is the hold state of a NOR pair
xnorq comp on compb vdd vss sg13g2_nor2_1
xnorqb compb op comp vdd vss sg13g2_nor2_1

.ends comparator
