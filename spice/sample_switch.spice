* sample_switch: input, common-mode, isolation and hold gates of one side
.subckt sample_switch vin top cmp vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd vss

* Input gate. At 0.5 V and ss_cold, where both devices are weakest, 2u each still track 1.6 pF
* through 1 kOhm with a time constant near 10 ns, and smaller devices inject less charge.
xmsn vin sample top vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp vin sample_b top vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
