* ref_driver: bottom-plate inverter between the references
.subckt ref_driver in out vrefp vrefn vdd vss
* 0.6/0.13 PMOS is about 6 kOhm at ss_cold, so 16 Cu settles in about 50 ns, well inside the trial
xmp out in vrefp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.3/0.13 NMOS matches the PMOS on-resistance with its larger overdrive from vrefn
xmn out in vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ref_driver
