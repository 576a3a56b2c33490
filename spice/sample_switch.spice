* sample_switch: input, common-mode, isolation and hold gates of one side
.subckt sample_switch vin top cmp vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd vss

* Bootstrapped input gate. A transmission gate is barely on near 0.5 V at ss_cold (2u devices
* reach 32 kOhm), and making it wide enough for the distortion budget multiplies its off leakage
* into an input near vrefn. Here boot is charged to vdd while the gate is off and is then lifted
* by the input, so the switch has about 1 V of gate drive at every input.
* switch: 1u tracks a -1 dBFS Nyquist sine near -105 dB at ss_cold and 1.05 V
xms  vin gate top vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* boot capacitor, about 100 fF, with its bottom plate and substrate parasitic on the driven side
xcb  boot base cap_cmim w=8u l=8u
* base to the input while on
xmvb vin gate base vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Base to vss while off. xmbl is weak, so that base falls over a few hundred ps at the sampling
* edge and pass can follow boot down. xmbk holds base at vss until some 100 ps after tracking
* starts, because a floating base was dragged to -0.3 V while boot charged the gate.
xmbl base sample_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbk base late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* delay of sample_b for xmbk; the capacitor sets it, minimum inverters keep the edges on the rails
xid1p early sample_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xid1n early sample_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcd  early vss cap_cmim w=3.5u l=3.5u
xid2p late early vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xid2n late early vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Boot recharge to vdd while off, in an n-well on boot. The long channel cuts its leakage from
* boot while on, which at ff_hot was over 1 nA at 0.13u.
xmch boot gate vdd boot sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* boot onto the gate while on
xmsw gate pass boot boot sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Pass control. The rising sample_b kicks pass up through xck, so xmsw is off before the gate
* discharges. Turned off by the falling gate alone, as before, xmsw stayed on while the gate
* discharged, boot drained with it and the vdd side of xmch was forward biased by 0.8 V.
* xmpu then ties pass to boot. Its 0.25u channel keeps its leakage from boot low while on.
xck  pass sample_b cap_cmim w=3u l=3u
xmpu pass gate boot boot sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pass to base while on, through a cascode under vdd, because pass sits near boot while sample
* is low. The cascode cannot pass an input above about vdd - 0.45 V at ss_cold, so the small
* PMOS takes pass up to such an input. Left lower, pass put 1.15 V on xmsw while tracking.
xmpc pass vdd pmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd pmid sample base vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr pass sample_b base boot sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate discharge; the device under vdd keeps the lower one's drain below vdd
xmgp gate vdd mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgd mid sample_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* common-mode gate: settles the top plate within the pre-charge clock
xmcn vcm cm top vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp vcm cm_b top vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* isolation gate: only the comparator input behind it, about 100 fF
xmin top iso cmp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmip top iso_b cmp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold gate: minimum useful size to keep leakage into the comparator input low
xmhn vcm hold cmp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhp vcm hold_b cmp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sample_switch
