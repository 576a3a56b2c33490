* cal_dac: five binary trim capacitors on each LSB node
.subckt cal_dac lsb_p lsb_n calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 vss

* u is 2.88 um square, about 12.9 fF, so one unit moves the top plate by a quarter LSB
* through the bridge.
.param u_side=2.88u

* P side
xup4_0 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_1 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_2 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_3 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_4 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_5 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_6 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_7 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_8 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_9 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_10 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_11 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_12 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_13 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_14 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup4_15 lsb_p calp4 cap_cmim w={u_side} l={u_side}
xup3_0 lsb_p calp3 cap_cmim w={u_side} l={u_side}
xup3_1 lsb_p calp3 cap_cmim w={u_side} l={u_side}
xup3_2 lsb_p calp3 cap_cmim w={u_side} l={u_side}
xup3_3 lsb_p calp3 cap_cmim w={u_side} l={u_side}
xup3_4 lsb_p calp3 cap_cmim w={u_side} l={u_side}
xup3_5 lsb_p calp3 cap_cmim w={u_side} l={u_side}
xup3_6 lsb_p calp3 cap_cmim w={u_side} l={u_side}
xup3_7 lsb_p calp3 cap_cmim w={u_side} l={u_side}
xup2_0 lsb_p calp2 cap_cmim w={u_side} l={u_side}
xup2_1 lsb_p calp2 cap_cmim w={u_side} l={u_side}
xup2_2 lsb_p calp2 cap_cmim w={u_side} l={u_side}
xup2_3 lsb_p calp2 cap_cmim w={u_side} l={u_side}
xup1_0 lsb_p calp1 cap_cmim w={u_side} l={u_side}
xup1_1 lsb_p calp1 cap_cmim w={u_side} l={u_side}
xup0_0 lsb_p calp0 cap_cmim w={u_side} l={u_side}

* N side
xun4_0 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_1 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_2 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_3 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_4 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_5 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_6 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_7 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_8 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_9 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_10 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_11 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_12 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_13 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_14 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun4_15 lsb_n caln4 cap_cmim w={u_side} l={u_side}
xun3_0 lsb_n caln3 cap_cmim w={u_side} l={u_side}
xun3_1 lsb_n caln3 cap_cmim w={u_side} l={u_side}
xun3_2 lsb_n caln3 cap_cmim w={u_side} l={u_side}
xun3_3 lsb_n caln3 cap_cmim w={u_side} l={u_side}
xun3_4 lsb_n caln3 cap_cmim w={u_side} l={u_side}
xun3_5 lsb_n caln3 cap_cmim w={u_side} l={u_side}
xun3_6 lsb_n caln3 cap_cmim w={u_side} l={u_side}
xun3_7 lsb_n caln3 cap_cmim w={u_side} l={u_side}
xun2_0 lsb_n caln2 cap_cmim w={u_side} l={u_side}
xun2_1 lsb_n caln2 cap_cmim w={u_side} l={u_side}
xun2_2 lsb_n caln2 cap_cmim w={u_side} l={u_side}
xun2_3 lsb_n caln2 cap_cmim w={u_side} l={u_side}
xun1_0 lsb_n caln1 cap_cmim w={u_side} l={u_side}
xun1_1 lsb_n caln1 cap_cmim w={u_side} l={u_side}
xun0_0 lsb_n caln0 cap_cmim w={u_side} l={u_side}

.ends cal_dac
