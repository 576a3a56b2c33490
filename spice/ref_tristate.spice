* ref_tristate: separately gated pull-up to vrefp and pull-down to vrefn
.subckt ref_tristate up_b down out vrefp vrefn vdd vss
* Sized for the LSB-node reset, about 2 pF settled within one clock. Both gates sit at least
* 0.1 V beyond their source when off, so a floated plate leaks little at ff_hot.
xmp out up_b vrefp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn out down vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ref_tristate
