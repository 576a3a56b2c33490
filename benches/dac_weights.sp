DAC weights: bridge error, trim removal weights, cal step and attenuation
* Steps are read differentially at the comparator inputs. Driver inputs are active
* high towards vrefn, so a P bit at vrefp has its control low.

.option method=gear reltol=1e-5 vntol=1e-7
.include spice/sar_adc.spice

* supplies and references
vdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 10
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 10
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 100

* inputs at mid scale through the source impedance
rinp vcm vinp 1k
rinn vcm vinn 1k

* Each control follows a mask whose bit j is its level in segment j. Segments start at
* 0, 20, 50, 100, 400 and 700 ns (float, open, swap and two later steps).
.param m9=0 m86=63 m5=39 ml=56 mcm=3
.param mcu0=15 mcu1=63 mcu2=63 mcu3=63 mcu4=63
.param mcd0=15 mcd1=63 mcd2=63 mcd3=63 mcd4=63
.param mru=60 mrd=0
.func lv(m,j) {vdd*(floor(m/pow(2,j)) - 2*floor(m/pow(2,j+1)))}
.func lvb(m,j) {vdd - lv(m,j)}

* control sources, P side masks
vd9_p s_d9_p 0 pwl(0 {lv(m9,0)} 20n {lv(m9,0)} 21n {lv(m9,1)} 50n {lv(m9,1)} 51n {lv(m9,2)} 100n {lv(m9,2)} 101n {lv(m9,3)} 400n {lv(m9,3)} 401n {lv(m9,4)} 700n {lv(m9,4)} 701n {lv(m9,5)})
vd86_p s_d86_p 0 pwl(0 {lv(m86,0)} 20n {lv(m86,0)} 21n {lv(m86,1)} 50n {lv(m86,1)} 51n {lv(m86,2)} 100n {lv(m86,2)} 101n {lv(m86,3)} 400n {lv(m86,3)} 401n {lv(m86,4)} 700n {lv(m86,4)} 701n {lv(m86,5)})
vd5_p s_d5_p 0 pwl(0 {lv(m5,0)} 20n {lv(m5,0)} 21n {lv(m5,1)} 50n {lv(m5,1)} 51n {lv(m5,2)} 100n {lv(m5,2)} 101n {lv(m5,3)} 400n {lv(m5,3)} 401n {lv(m5,4)} 700n {lv(m5,4)} 701n {lv(m5,5)})
vdl_p s_dl_p 0 pwl(0 {lv(ml,0)} 20n {lv(ml,0)} 21n {lv(ml,1)} 50n {lv(ml,1)} 51n {lv(ml,2)} 100n {lv(ml,2)} 101n {lv(ml,3)} 400n {lv(ml,3)} 401n {lv(ml,4)} 700n {lv(ml,4)} 701n {lv(ml,5)})
vcm_p s_cm_p 0 pwl(0 {lv(mcm,0)} 20n {lv(mcm,0)} 21n {lv(mcm,1)} 50n {lv(mcm,1)} 51n {lv(mcm,2)} 100n {lv(mcm,2)} 101n {lv(mcm,3)} 400n {lv(mcm,3)} 401n {lv(mcm,4)} 700n {lv(mcm,4)} 701n {lv(mcm,5)})
vcu0_p s_cu0_p 0 pwl(0 {lv(mcu0,0)} 20n {lv(mcu0,0)} 21n {lv(mcu0,1)} 50n {lv(mcu0,1)} 51n {lv(mcu0,2)} 100n {lv(mcu0,2)} 101n {lv(mcu0,3)} 400n {lv(mcu0,3)} 401n {lv(mcu0,4)} 700n {lv(mcu0,4)} 701n {lv(mcu0,5)})
vcu1_p s_cu1_p 0 pwl(0 {lv(mcu1,0)} 20n {lv(mcu1,0)} 21n {lv(mcu1,1)} 50n {lv(mcu1,1)} 51n {lv(mcu1,2)} 100n {lv(mcu1,2)} 101n {lv(mcu1,3)} 400n {lv(mcu1,3)} 401n {lv(mcu1,4)} 700n {lv(mcu1,4)} 701n {lv(mcu1,5)})
vcu2_p s_cu2_p 0 pwl(0 {lv(mcu2,0)} 20n {lv(mcu2,0)} 21n {lv(mcu2,1)} 50n {lv(mcu2,1)} 51n {lv(mcu2,2)} 100n {lv(mcu2,2)} 101n {lv(mcu2,3)} 400n {lv(mcu2,3)} 401n {lv(mcu2,4)} 700n {lv(mcu2,4)} 701n {lv(mcu2,5)})
vcu3_p s_cu3_p 0 pwl(0 {lv(mcu3,0)} 20n {lv(mcu3,0)} 21n {lv(mcu3,1)} 50n {lv(mcu3,1)} 51n {lv(mcu3,2)} 100n {lv(mcu3,2)} 101n {lv(mcu3,3)} 400n {lv(mcu3,3)} 401n {lv(mcu3,4)} 700n {lv(mcu3,4)} 701n {lv(mcu3,5)})
vcu4_p s_cu4_p 0 pwl(0 {lv(mcu4,0)} 20n {lv(mcu4,0)} 21n {lv(mcu4,1)} 50n {lv(mcu4,1)} 51n {lv(mcu4,2)} 100n {lv(mcu4,2)} 101n {lv(mcu4,3)} 400n {lv(mcu4,3)} 401n {lv(mcu4,4)} 700n {lv(mcu4,4)} 701n {lv(mcu4,5)})
vcd0_p s_cd0_p 0 pwl(0 {lv(mcd0,0)} 20n {lv(mcd0,0)} 21n {lv(mcd0,1)} 50n {lv(mcd0,1)} 51n {lv(mcd0,2)} 100n {lv(mcd0,2)} 101n {lv(mcd0,3)} 400n {lv(mcd0,3)} 401n {lv(mcd0,4)} 700n {lv(mcd0,4)} 701n {lv(mcd0,5)})
vcd1_p s_cd1_p 0 pwl(0 {lv(mcd1,0)} 20n {lv(mcd1,0)} 21n {lv(mcd1,1)} 50n {lv(mcd1,1)} 51n {lv(mcd1,2)} 100n {lv(mcd1,2)} 101n {lv(mcd1,3)} 400n {lv(mcd1,3)} 401n {lv(mcd1,4)} 700n {lv(mcd1,4)} 701n {lv(mcd1,5)})
vcd2_p s_cd2_p 0 pwl(0 {lv(mcd2,0)} 20n {lv(mcd2,0)} 21n {lv(mcd2,1)} 50n {lv(mcd2,1)} 51n {lv(mcd2,2)} 100n {lv(mcd2,2)} 101n {lv(mcd2,3)} 400n {lv(mcd2,3)} 401n {lv(mcd2,4)} 700n {lv(mcd2,4)} 701n {lv(mcd2,5)})
vcd3_p s_cd3_p 0 pwl(0 {lv(mcd3,0)} 20n {lv(mcd3,0)} 21n {lv(mcd3,1)} 50n {lv(mcd3,1)} 51n {lv(mcd3,2)} 100n {lv(mcd3,2)} 101n {lv(mcd3,3)} 400n {lv(mcd3,3)} 401n {lv(mcd3,4)} 700n {lv(mcd3,4)} 701n {lv(mcd3,5)})
vcd4_p s_cd4_p 0 pwl(0 {lv(mcd4,0)} 20n {lv(mcd4,0)} 21n {lv(mcd4,1)} 50n {lv(mcd4,1)} 51n {lv(mcd4,2)} 100n {lv(mcd4,2)} 101n {lv(mcd4,3)} 400n {lv(mcd4,3)} 401n {lv(mcd4,4)} 700n {lv(mcd4,4)} 701n {lv(mcd4,5)})
vru_p s_ru_p 0 pwl(0 {lv(mru,0)} 20n {lv(mru,0)} 21n {lv(mru,1)} 50n {lv(mru,1)} 51n {lv(mru,2)} 100n {lv(mru,2)} 101n {lv(mru,3)} 400n {lv(mru,3)} 401n {lv(mru,4)} 700n {lv(mru,4)} 701n {lv(mru,5)})
vrd_p s_rd_p 0 pwl(0 {lv(mrd,0)} 20n {lv(mrd,0)} 21n {lv(mrd,1)} 50n {lv(mrd,1)} 51n {lv(mrd,2)} 100n {lv(mrd,2)} 101n {lv(mrd,3)} 400n {lv(mrd,3)} 401n {lv(mrd,4)} 700n {lv(mrd,4)} 701n {lv(mrd,5)})

* control sources, N side and complements
* N tristates take the mirror of the P pair (up_b from NOT down, down from NOT up_b), so a
* floated P plate has a floated N partner and no N pair ever conducts across the references.
vd9_n s_d9_n 0 pwl(0 {lvb(m9,0)} 20n {lvb(m9,0)} 21n {lvb(m9,1)} 50n {lvb(m9,1)} 51n {lvb(m9,2)} 100n {lvb(m9,2)} 101n {lvb(m9,3)} 400n {lvb(m9,3)} 401n {lvb(m9,4)} 700n {lvb(m9,4)} 701n {lvb(m9,5)})
vd86_n s_d86_n 0 pwl(0 {lvb(m86,0)} 20n {lvb(m86,0)} 21n {lvb(m86,1)} 50n {lvb(m86,1)} 51n {lvb(m86,2)} 100n {lvb(m86,2)} 101n {lvb(m86,3)} 400n {lvb(m86,3)} 401n {lvb(m86,4)} 700n {lvb(m86,4)} 701n {lvb(m86,5)})
vd5_n s_d5_n 0 pwl(0 {lvb(m5,0)} 20n {lvb(m5,0)} 21n {lvb(m5,1)} 50n {lvb(m5,1)} 51n {lvb(m5,2)} 100n {lvb(m5,2)} 101n {lvb(m5,3)} 400n {lvb(m5,3)} 401n {lvb(m5,4)} 700n {lvb(m5,4)} 701n {lvb(m5,5)})
vdl_n s_dl_n 0 pwl(0 {lvb(ml,0)} 20n {lvb(ml,0)} 21n {lvb(ml,1)} 50n {lvb(ml,1)} 51n {lvb(ml,2)} 100n {lvb(ml,2)} 101n {lvb(ml,3)} 400n {lvb(ml,3)} 401n {lvb(ml,4)} 700n {lvb(ml,4)} 701n {lvb(ml,5)})
vcm_n s_cm_n 0 pwl(0 {lvb(mcm,0)} 20n {lvb(mcm,0)} 21n {lvb(mcm,1)} 50n {lvb(mcm,1)} 51n {lvb(mcm,2)} 100n {lvb(mcm,2)} 101n {lvb(mcm,3)} 400n {lvb(mcm,3)} 401n {lvb(mcm,4)} 700n {lvb(mcm,4)} 701n {lvb(mcm,5)})
vcu0_n s_cu0_n 0 pwl(0 {lvb(mcd0,0)} 20n {lvb(mcd0,0)} 21n {lvb(mcd0,1)} 50n {lvb(mcd0,1)} 51n {lvb(mcd0,2)} 100n {lvb(mcd0,2)} 101n {lvb(mcd0,3)} 400n {lvb(mcd0,3)} 401n {lvb(mcd0,4)} 700n {lvb(mcd0,4)} 701n {lvb(mcd0,5)})
vcd0_n s_cd0_n 0 pwl(0 {lvb(mcu0,0)} 20n {lvb(mcu0,0)} 21n {lvb(mcu0,1)} 50n {lvb(mcu0,1)} 51n {lvb(mcu0,2)} 100n {lvb(mcu0,2)} 101n {lvb(mcu0,3)} 400n {lvb(mcu0,3)} 401n {lvb(mcu0,4)} 700n {lvb(mcu0,4)} 701n {lvb(mcu0,5)})
vcu1_n s_cu1_n 0 pwl(0 {lvb(mcd1,0)} 20n {lvb(mcd1,0)} 21n {lvb(mcd1,1)} 50n {lvb(mcd1,1)} 51n {lvb(mcd1,2)} 100n {lvb(mcd1,2)} 101n {lvb(mcd1,3)} 400n {lvb(mcd1,3)} 401n {lvb(mcd1,4)} 700n {lvb(mcd1,4)} 701n {lvb(mcd1,5)})
vcd1_n s_cd1_n 0 pwl(0 {lvb(mcu1,0)} 20n {lvb(mcu1,0)} 21n {lvb(mcu1,1)} 50n {lvb(mcu1,1)} 51n {lvb(mcu1,2)} 100n {lvb(mcu1,2)} 101n {lvb(mcu1,3)} 400n {lvb(mcu1,3)} 401n {lvb(mcu1,4)} 700n {lvb(mcu1,4)} 701n {lvb(mcu1,5)})
vcu2_n s_cu2_n 0 pwl(0 {lvb(mcd2,0)} 20n {lvb(mcd2,0)} 21n {lvb(mcd2,1)} 50n {lvb(mcd2,1)} 51n {lvb(mcd2,2)} 100n {lvb(mcd2,2)} 101n {lvb(mcd2,3)} 400n {lvb(mcd2,3)} 401n {lvb(mcd2,4)} 700n {lvb(mcd2,4)} 701n {lvb(mcd2,5)})
vcd2_n s_cd2_n 0 pwl(0 {lvb(mcu2,0)} 20n {lvb(mcu2,0)} 21n {lvb(mcu2,1)} 50n {lvb(mcu2,1)} 51n {lvb(mcu2,2)} 100n {lvb(mcu2,2)} 101n {lvb(mcu2,3)} 400n {lvb(mcu2,3)} 401n {lvb(mcu2,4)} 700n {lvb(mcu2,4)} 701n {lvb(mcu2,5)})
vcu3_n s_cu3_n 0 pwl(0 {lvb(mcd3,0)} 20n {lvb(mcd3,0)} 21n {lvb(mcd3,1)} 50n {lvb(mcd3,1)} 51n {lvb(mcd3,2)} 100n {lvb(mcd3,2)} 101n {lvb(mcd3,3)} 400n {lvb(mcd3,3)} 401n {lvb(mcd3,4)} 700n {lvb(mcd3,4)} 701n {lvb(mcd3,5)})
vcd3_n s_cd3_n 0 pwl(0 {lvb(mcu3,0)} 20n {lvb(mcu3,0)} 21n {lvb(mcu3,1)} 50n {lvb(mcu3,1)} 51n {lvb(mcu3,2)} 100n {lvb(mcu3,2)} 101n {lvb(mcu3,3)} 400n {lvb(mcu3,3)} 401n {lvb(mcu3,4)} 700n {lvb(mcu3,4)} 701n {lvb(mcu3,5)})
vcu4_n s_cu4_n 0 pwl(0 {lvb(mcd4,0)} 20n {lvb(mcd4,0)} 21n {lvb(mcd4,1)} 50n {lvb(mcd4,1)} 51n {lvb(mcd4,2)} 100n {lvb(mcd4,2)} 101n {lvb(mcd4,3)} 400n {lvb(mcd4,3)} 401n {lvb(mcd4,4)} 700n {lvb(mcd4,4)} 701n {lvb(mcd4,5)})
vcd4_n s_cd4_n 0 pwl(0 {lvb(mcu4,0)} 20n {lvb(mcu4,0)} 21n {lvb(mcu4,1)} 50n {lvb(mcu4,1)} 51n {lvb(mcu4,2)} 100n {lvb(mcu4,2)} 101n {lvb(mcu4,3)} 400n {lvb(mcu4,3)} 401n {lvb(mcu4,4)} 700n {lvb(mcu4,4)} 701n {lvb(mcu4,5)})
vru_n s_ru_n 0 pwl(0 {lvb(mrd,0)} 20n {lvb(mrd,0)} 21n {lvb(mrd,1)} 50n {lvb(mrd,1)} 51n {lvb(mrd,2)} 100n {lvb(mrd,2)} 101n {lvb(mrd,3)} 400n {lvb(mrd,3)} 401n {lvb(mrd,4)} 700n {lvb(mrd,4)} 701n {lvb(mrd,5)})
vrd_n s_rd_n 0 pwl(0 {lvb(mru,0)} 20n {lvb(mru,0)} 21n {lvb(mru,1)} 50n {lvb(mru,1)} 51n {lvb(mru,2)} 100n {lvb(mru,2)} 101n {lvb(mru,3)} 400n {lvb(mru,3)} 401n {lvb(mru,4)} 700n {lvb(mru,4)} 701n {lvb(mru,5)})

* static switch controls: sample off, iso on, hold off
vsw_on s_on 0 {vdd}
vsw_off s_off 0 0
xbsmp g_smp s_off vdd 0 sg13g2_buf_1
xbsmpb g_smpb s_on vdd 0 sg13g2_buf_1
xbiso g_iso s_on vdd 0 sg13g2_buf_1
xbisob g_isob s_off vdd 0 sg13g2_buf_1
xbhld g_hld s_off vdd 0 sg13g2_buf_1
xbhldb g_hldb s_on vdd 0 sg13g2_buf_1
xbcm g_cm s_cm_p vdd 0 sg13g2_buf_1
xbcmb g_cmb s_cm_n vdd 0 sg13g2_buf_1

* kit buffers, one per driver input
xbdp0 g_dp0 s_dl_p vdd 0 sg13g2_buf_1
xbdp1 g_dp1 s_dl_p vdd 0 sg13g2_buf_1
xbdp2 g_dp2 s_dl_p vdd 0 sg13g2_buf_1
xbdp3 g_dp3 s_dl_p vdd 0 sg13g2_buf_1
xbdp4 g_dp4 s_dl_p vdd 0 sg13g2_buf_1
xbdp5 g_dp5 s_d5_p vdd 0 sg13g2_buf_1
xbdp6 g_dp6 s_d86_p vdd 0 sg13g2_buf_1
xbdp7 g_dp7 s_d86_p vdd 0 sg13g2_buf_1
xbdp8 g_dp8 s_d86_p vdd 0 sg13g2_buf_1
xbdp9 g_dp9 s_d9_p vdd 0 sg13g2_buf_1
xbdpt g_dpt s_dl_p vdd 0 sg13g2_buf_1
xbcup0 g_cup0 s_cu0_p vdd 0 sg13g2_buf_1
xbcdp0 g_cdp0 s_cd0_p vdd 0 sg13g2_buf_1
xbcup1 g_cup1 s_cu1_p vdd 0 sg13g2_buf_1
xbcdp1 g_cdp1 s_cd1_p vdd 0 sg13g2_buf_1
xbcup2 g_cup2 s_cu2_p vdd 0 sg13g2_buf_1
xbcdp2 g_cdp2 s_cd2_p vdd 0 sg13g2_buf_1
xbcup3 g_cup3 s_cu3_p vdd 0 sg13g2_buf_1
xbcdp3 g_cdp3 s_cd3_p vdd 0 sg13g2_buf_1
xbcup4 g_cup4 s_cu4_p vdd 0 sg13g2_buf_1
xbcdp4 g_cdp4 s_cd4_p vdd 0 sg13g2_buf_1
xbrup g_rup s_ru_p vdd 0 sg13g2_buf_1
xbrdp g_rdp s_rd_p vdd 0 sg13g2_buf_1
xbdn0 g_dn0 s_dl_n vdd 0 sg13g2_buf_1
xbdn1 g_dn1 s_dl_n vdd 0 sg13g2_buf_1
xbdn2 g_dn2 s_dl_n vdd 0 sg13g2_buf_1
xbdn3 g_dn3 s_dl_n vdd 0 sg13g2_buf_1
xbdn4 g_dn4 s_dl_n vdd 0 sg13g2_buf_1
xbdn5 g_dn5 s_d5_n vdd 0 sg13g2_buf_1
xbdn6 g_dn6 s_d86_n vdd 0 sg13g2_buf_1
xbdn7 g_dn7 s_d86_n vdd 0 sg13g2_buf_1
xbdn8 g_dn8 s_d86_n vdd 0 sg13g2_buf_1
xbdn9 g_dn9 s_d9_n vdd 0 sg13g2_buf_1
xbdnt g_dnt s_dl_n vdd 0 sg13g2_buf_1
xbcun0 g_cun0 s_cu0_n vdd 0 sg13g2_buf_1
xbcdn0 g_cdn0 s_cd0_n vdd 0 sg13g2_buf_1
xbcun1 g_cun1 s_cu1_n vdd 0 sg13g2_buf_1
xbcdn1 g_cdn1 s_cd1_n vdd 0 sg13g2_buf_1
xbcun2 g_cun2 s_cu2_n vdd 0 sg13g2_buf_1
xbcdn2 g_cdn2 s_cd2_n vdd 0 sg13g2_buf_1
xbcun3 g_cun3 s_cu3_n vdd 0 sg13g2_buf_1
xbcdn3 g_cdn3 s_cd3_n vdd 0 sg13g2_buf_1
xbcun4 g_cun4 s_cu4_n vdd 0 sg13g2_buf_1
xbcdn4 g_cdn4 s_cd4_n vdd 0 sg13g2_buf_1
xbrun g_run s_ru_n vdd 0 sg13g2_buf_1
xbrdn g_rdn s_rd_n vdd 0 sg13g2_buf_1

* sampling switches, one per side
xswp vinp top_p cmp_p vcm g_smp g_smpb g_cm g_cmb g_iso g_isob g_hld g_hldb vdd 0 sample_switch
xswn vinn top_n cmp_n vcm g_smp g_smpb g_cm g_cmb g_iso g_isob g_hld g_hldb vdd 0 sample_switch

* comparator as the top-plate load, latch held in reset
xblat g_latch s_off vdd 0 sg13g2_buf_1
xcmp cmp_p cmp_n g_latch comp vdd 0 comparator

* arrays
xdac top_p top_n cmp_p cmp_n lsb_p lsb_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_p term_n 0 main_dac
xcal lsb_p lsb_n calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 0 cal_dac

* route loads outside the arrays, as in sar_adc
xroutes top_p top_n cmp_p cmp_n lsb_p lsb_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_p term_n
+ calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 0 array_routes

* bottom-plate drivers
* b9 has four drivers and b8 two, as in sar_adc
xdrp0 g_dp0 bp0 vrefp vrefn vdd 0 ref_driver
xdrp1 g_dp1 bp1 vrefp vrefn vdd 0 ref_driver
xdrp2 g_dp2 bp2 vrefp vrefn vdd 0 ref_driver
xdrp3 g_dp3 bp3 vrefp vrefn vdd 0 ref_driver
xdrp4 g_dp4 bp4 vrefp vrefn vdd 0 ref_driver
xdrp5 g_dp5 bp5 vrefp vrefn vdd 0 ref_driver
xdrp6 g_dp6 bp6 vrefp vrefn vdd 0 ref_driver
xdrp7 g_dp7 bp7 vrefp vrefn vdd 0 ref_driver
xdrp8 g_dp8 bp8 vrefp vrefn vdd 0 ref_driver
xdrp8_1 g_dp8 bp8 vrefp vrefn vdd 0 ref_driver
xdrp9 g_dp9 bp9 vrefp vrefn vdd 0 ref_driver
xdrp9_1 g_dp9 bp9 vrefp vrefn vdd 0 ref_driver
xdrp9_2 g_dp9 bp9 vrefp vrefn vdd 0 ref_driver
xdrp9_3 g_dp9 bp9 vrefp vrefn vdd 0 ref_driver
xdrpt g_dpt term_p vrefp vrefn vdd 0 ref_driver
xdrn0 g_dn0 bn0 vrefp vrefn vdd 0 ref_driver
xdrn1 g_dn1 bn1 vrefp vrefn vdd 0 ref_driver
xdrn2 g_dn2 bn2 vrefp vrefn vdd 0 ref_driver
xdrn3 g_dn3 bn3 vrefp vrefn vdd 0 ref_driver
xdrn4 g_dn4 bn4 vrefp vrefn vdd 0 ref_driver
xdrn5 g_dn5 bn5 vrefp vrefn vdd 0 ref_driver
xdrn6 g_dn6 bn6 vrefp vrefn vdd 0 ref_driver
xdrn7 g_dn7 bn7 vrefp vrefn vdd 0 ref_driver
xdrn8 g_dn8 bn8 vrefp vrefn vdd 0 ref_driver
xdrn8_1 g_dn8 bn8 vrefp vrefn vdd 0 ref_driver
xdrn9 g_dn9 bn9 vrefp vrefn vdd 0 ref_driver
xdrn9_1 g_dn9 bn9 vrefp vrefn vdd 0 ref_driver
xdrn9_2 g_dn9 bn9 vrefp vrefn vdd 0 ref_driver
xdrn9_3 g_dn9 bn9 vrefp vrefn vdd 0 ref_driver
xdrnt g_dnt term_n vrefp vrefn vdd 0 ref_driver

* cal tristates and LSB-node resets
xtcp0 g_cup0 g_cdp0 calp0 vrefp vrefn vdd 0 ref_tristate
xtcp1 g_cup1 g_cdp1 calp1 vrefp vrefn vdd 0 ref_tristate
xtcp2 g_cup2 g_cdp2 calp2 vrefp vrefn vdd 0 ref_tristate
xtcp3 g_cup3 g_cdp3 calp3 vrefp vrefn vdd 0 ref_tristate
xtcp4 g_cup4 g_cdp4 calp4 vrefp vrefn vdd 0 ref_tristate
xtrp g_rup g_rdp lsb_p vrefp vrefn vdd 0 ref_tristate
xtcn0 g_cun0 g_cdn0 caln0 vrefp vrefn vdd 0 ref_tristate
xtcn1 g_cun1 g_cdn1 caln1 vrefp vrefn vdd 0 ref_tristate
xtcn2 g_cun2 g_cdn2 caln2 vrefp vrefn vdd 0 ref_tristate
xtcn3 g_cun3 g_cdn3 caln3 vrefp vrefn vdd 0 ref_tristate
xtcn4 g_cun4 g_cdn4 caln4 vrefp vrefn vdd 0 ref_tristate
xtrn g_run g_rdn lsb_n vrefp vrefn vdd 0 ref_tristate

.control
set num_threads=1
save v(cmp_p) v(cmp_n) v(top_p) v(lsb_p) v(bp5) v(calp4) v(caln4) v(calp0) v(caln0)

* pass A swap, then one cal unit up, then b5 alone back down
tran 1n 960n
let dv = v(cmp_p) - v(cmp_n)
meas tran d1 find dv at=95n
meas tran d2 find dv at=350n
meas tran d3 find dv at=395n
meas tran d4 find dv at=650n
meas tran d5 find dv at=695n
meas tran d6 find dv at=950n
meas tran t1 find v(top_p) at=95n
meas tran t2 find v(top_p) at=350n
meas tran t5 find v(top_p) at=695n
meas tran t6 find v(top_p) at=950n
meas tran l1 find v(lsb_p) at=95n
meas tran l2 find v(lsb_p) at=350n
meas tran l5 find v(lsb_p) at=695n
meas tran l6 find v(lsb_p) at=950n
meas tran b5 find v(bp5) at=695n
meas tran b6 find v(bp5) at=950n
let v_b5 = d5 - d6
let lsb_volts = v_b5 / 32
let e_search = -(d2 - d1) / lsb_volts
let step_lsb = (d4 - d3) / lsb_volts

* Bridge from the single-ended P steps: k is the LSB-node share of a b5 step, m the top-plate
* share of an LSB-side step, and the b5 swing over its top-plate step closes the three unknowns.
let vt5 = t5 - t6
let vl5 = l5 - l6
let vtl = (t2 - t1) - vt5
let vll = (l2 - l1) - vl5
let k = vl5 / vt5
let m = vtl / vll
let cb_over_cu = ((b5 - b6) / vt5) / (1 / m - k)
echo "v_b5 = $&v_b5"
echo "e_search = $&e_search"
echo "step_lsb = $&step_lsb"
echo "cb_over_cu = $&cb_over_cu"
set lsb_volts = "$&lsb_volts"

* full-scale step from mid code: b9 down, then every other bit and Ct up
alterparam m9 = 56
alterparam m86 = 15
alterparam m5 = 15
alterparam ml = 15
alterparam mcu0 = 63
alterparam mcd0 = 63
alterparam mru = 63
alterparam mrd = 3
reset
tran 1n 660n
let dv = v(cmp_p) - v(cmp_n)
meas tran a1 find dv at=95n
meas tran a2 find dv at=350n
meas tran a3 find dv at=395n
meas tran a4 find dv at=650n
let alpha = ((a4 - a3) - (a2 - a1)) / 1.6
echo "alpha = $&alpha"

* trial settling at the decision instant, 250 ns after the step, against the level at 1.6 us
* Cases 1 and 2 step far out of balance (b8..b6 up, 448 LSB, and b9 down, 512 LSB) and stay
* there, which saturates the preamplifier and slews its common source. Cases 3 and 4 take the
* same steps at 100 ns and return at 400 ns to 4 LSB from balance (cal4 up), the case that
* decides a code. Only the near-balance cases are held to the 0.1 LSB budget.
alterparam m5 = 63
alterparam ml = 63
alterparam mcu0 = 63
alterparam mcd0 = 63
alterparam mrd = 3
set settle_large = 0
set settle_near = 0
foreach case 1 2 3 4
  if $case = 1
    alterparam m9 = 0
    alterparam m86 = 7
  end
  if $case = 2
    alterparam m9 = 56
    alterparam m86 = 63
  end
  if $case = 3
    alterparam m9 = 0
    alterparam m86 = 55
  end
  if $case = 4
    alterparam m9 = 8
    alterparam m86 = 63
  end
  if $case > 2
    alterparam mcu4 = 15
    alterparam mcd4 = 15
    set decision = 650n
  else
    alterparam mcu4 = 63
    alterparam mcd4 = 63
    set decision = 350n
  end
  reset
  tran 1n 1610n
  let dv = v(cmp_p) - v(cmp_n)
  meas tran s_decision find dv at=$decision
  meas tran s_late find dv at=1600n
  let error = abs(s_decision - s_late) / $lsb_volts
  let offset = s_late / $lsb_volts
  echo "settling case $case: $&error LSB at the decision, ending $&offset LSB from balance"
  if $case > 2
    if $&error > $settle_near
      set settle_near = "$&error"
    end
  else
    if $&error > $settle_large
      set settle_large = "$&error"
    end
  end
end
echo "settle_lsb = $settle_near"
echo "settle_large_lsb = $settle_large"
alterparam mcu4 = 63
alterparam mcd4 = 63

* forced trim words, swapped in the conversion direction
* The P LSB node is reset to vrefn and the LSB side rises, as in conversion, so floated plates
* stay between the rails. In the pass A direction they would be pushed about 0.5 V below vss.
alterparam m9 = 0
alterparam m86 = 63
alterparam m5 = 56
alterparam ml = 7
set power = 1
set power_index = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $word
  foreach bit 0 1 2 3 4
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let mask = 63 - 62 * level
    alterparam mcd$bit = $&mask
  end
  reset
  tran 1n 360n
  let dv = v(cmp_p) - v(cmp_n)
  meas tran e1 find dv at=95n
  meas tran e2 find dv at=350n
  let e = (e2 - e1) / $lsb_volts
  echo "e_t$word = $&e"
  if $word = 0
    set e_zero = "$&e"
  end
  if $word = $power
    let removal = e - $e_zero
    echo "removal$power_index = $&removal"
    let next = $power * 2
    set power = "$&next"
    let next = $power_index + 1
    set power_index = "$&next"
  end
end

* floated plates at word 31 must stay between the rails
meas tran low_p min v(calp4) from=100n to=360n
meas tran low_n min v(caln4) from=100n to=360n
meas tran high_p max v(calp4) from=100n to=360n
meas tran high_n max v(caln4) from=100n to=360n
let float_min_v = (low_p + low_n - abs(low_p - low_n)) / 2
let float_max_v = (high_p + high_n + abs(high_p - high_n)) / 2
echo "float_min_v = $&float_min_v"
echo "float_max_v = $&float_max_v"
.endc
.end
