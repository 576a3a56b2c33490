* sample_switch: input, common-mode, isolation and hold gates of one side
.subckt sample_switch vin top cmp vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd vss

* Bootstrapped input gate, the clock-bootstrapped switch of "A 1.5-V, 10-bit, 14.3-MS/s CMOS
* Pipeline Analog-to-Digital Converter" (Abo and Gray). While sample is low, boot is charged to vdd
* through an NMOS and base is held at vss. While sample is high, base is tied to the switch and
* boot drives the gate, so the switch has about 0.8 vdd of gate drive at every input. The only PMOS
* whose well is boot has boot and gate on its terminals, so no junction can open when boot sags
* below vdd.
* switch: 1u tracks a -1 dBFS Nyquist sine at -105 dB at ss_cold
xms  vin gate top vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* boot capacitor, about 100 fF, four times the gate load it charges
xcb  boot base cap_cmim w=8u l=8u
* Gate load to base, which holds the drive near 0.8 vdd by charge sharing. At full vdd the switch
* saw vdd plus its own drop while an input step charged the array, for 3 ns at tt.
xcg  gate base cap_cmim w=3.5u l=3.5u
* Base to both sides of the switch while on. While an input step charges the array, the switch
* drops a few hundred mV, and a base on the input alone put that drop on top of the full drive
* between gate and top plate for over 2 ns at ss_cold. Tied to both, base sits midway and each
* side sees half. Both narrow (0.3u), because at the sampling edge base is pulled down by xcg
* and xmbl while xmvt still joins it to the top plate: at 1u each that drew 2.7 to 5.3 mV from
* each top plate depending on the input (0.246 LSB of gate-charge error at ff_hot), at 0.3u
* each 1.3 to 2.6 mV (the gate-charge deck at ff_hot). Equal widths keep base midway.
xmvb vin gate base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmvt top gate base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Base to vss while off. Kept weak, so that at the sampling edge it draws little from the input
* through xmvb before the gate has fallen.
xmbl base sample_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Boot charge, gate lifted by the doubler above vdd + vth so that boot reaches vdd. In a long idle
* lift leaks down (about 5 mV/us at ff_hot) and boot is then held at vdd - vth until the first
* falling sample lifts it again.
xmch vdd lift boot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Diode from vdd, which keeps boot at vdd - vth or above when the doubler has not been lifted (at
* power-up, or after an idle in which lift has leaked down), so that boot never floats and the
* first sample has drive. Off while boot is above vdd, and long and narrow for its leakage then.
xmt3 boot vdd vdd vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Clock doubler. Each side is recharged to vdd by the other while its capacitor's clock is low,
* so lift sits near 2 vdd while sample is low and at vdd while it is high.
xmd1 vdd lift_b lift vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2 vdd lift lift_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Diodes to vdd give the doubler a DC state. Without them lift and lift_b met only gates and
* capacitors, and the adc bench's transient operating point failed. Long and narrow for leakage.
xmt1 vdd vdd lift vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmt2 vdd vdd lift_b vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* about four times the gate and junction load of lift
xcd1 lift sample_b cap_cmim w=4u l=4u
* lift_b only drives the gate of xmd1
xcd2 lift_b sample cap_cmim w=2.5u l=2.5u

* boot onto the gate while on; narrow, so that the gate discharge wins at the sampling edge
xmsw gate pass boot boot sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Pass follows base while on, through a transmission gate that the clock opens, so that the
* pull-up below meets no resistance at the sampling edge. The PMOS passes the inputs above about
* 0.5 V that the NMOS cannot.
xmpn pass sample base vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpp pass sample_b base vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pass to vdd while off, which turns xmsw off from the clock side before the gate discharges
xmpu pass sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate discharge, cascoded by xmgp under vdd. While on, mid is held at vdd, because a floating mid
* creeps up in weak inversion and leaves the gate's full lift across xmgp for nanoseconds.
xmgp gate vdd mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgd mid sample_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgh mid sample_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* common-mode gate: settles the top plate within the pre-charge clock
xmcn vcm cm top vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp vcm cm_b top vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Isolation gate, on through the conversion. At ss_cold (1.08 V, 0 C) both devices sit near
* threshold at mid supply. The preamplifier's common-mode kickback when latch rises (about 65 mV
* on the comparator node, which holds only the 3 Cu of b9 and the pair's gates) must drain to the
* 1.6 pF top plate within the integration, or the pair's mismatch turns it into offset: sigma at
* ss_cold 3.4 mV at 1u, 1.8 mV at 2u and 1.1 mV at 4u over 30 seeds (comparator offset deck).
xmin top iso cmp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip top iso_b cmp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold gate: minimum useful size to keep leakage into the comparator input low
xmhn vcm hold cmp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhp vcm hold_b cmp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sample_switch
