* sample_switch: input, common-mode, isolation and hold gates of one side
.subckt sample_switch vin top cmp vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd vss

* Bootstrapped input gate. A transmission gate is barely on near 0.5 V at ss_cold (2u devices
* reach 32 kOhm), and making it wide enough for the distortion budget multiplies its off leakage
* into an input near vrefn. Here boot is charged to vdd while the gate is off and is then lifted
* by the input, so the switch has about 0.9 V of gate drive at every input. In steady state no
* gate sees more than vdd to its source or drain. At the start of tracking base dips to about
* -0.3 V for some 0.1 ns, before the gate has turned xmvb on.
* switch: 1u tracks a -1 dBFS Nyquist sine near -105 dB at ss_cold and 1.05 V
xms  vin gate top vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* boot capacitor, about 100 fF, with its bottom plate and substrate parasitic on the driven side
xcb  boot base cap_cmim w=8u l=8u
* base to vss while off, to the input while on
xmbl base sample_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvb vin gate base vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Boot recharge to vdd while off, in an n-well on boot because boot never falls below vdd. The
* long channel cuts its leakage from boot while on, which at ff_hot was over 1 nA at 0.13u.
xmch boot gate vdd boot sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* boot onto the gate while on
xmsw gate pass boot boot sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Pass control: pulled to boot while off and to base while on. The pull-up is long and narrow,
* so that the pull-down wins at the start of tracking and little of boot leaks away while on.
xmpu pass gate boot boot sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpd pass sample base vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
