* ------------------------------------------------------------------------------
* comparator.spice   StrongARM comparator with set-reset latch
* ------------------------------------------------------------------------------
.subckt comparator cap_p cap_n strobe up vdd vss

* strobe input stage
xm_sb_n strobe_b strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum input load on the logic net
xm_sb_p strobe_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_ck_n clock strobe_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives tail and four reset gates
xm_ck_p clock strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* input pair and tail
xm_in_p x_p cap_p tail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; 4 um2, 7.3 mV offset sigma over 30 samples at tt, 0.16 point of duty at 2 GHz
xm_in_n x_n cap_n tail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; matches xm_in_p
xm_tail tail clock vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* regenerative pair
xm_rn_p out_n out_p x_p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_rn_n out_p out_n x_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_rp_p out_n out_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_rp_n out_p out_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* precharge
xm_pre_op out_p clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_pre_on out_n clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_pre_xp x_p   clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears memory of the last decision
xm_pre_xn x_n   clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears memory of the last decision

* output inverters
* They keep the latch's state off the regenerative nodes, whose loads would
* otherwise differ with the stored decision and favour repeating it.
xm_os_n set   out_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_os_p set   out_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_or_n reset out_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_or_p reset out_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* set-reset latch
* out_n falls when cap_p is the higher input, which sets up.
xm_q_n1  up   reset vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_q_n2  up   up_b  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_q_p1  q_mid reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair, twice the width
xm_q_p2  up   up_b  q_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_qb_n1 up_b set   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_qb_n2 up_b up    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_qb_p1 qb_mid set vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_qb_p2 up_b up    qb_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends comparator
