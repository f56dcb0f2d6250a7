* ------------------------------------------------------------------------------
* comparator.spice   double-tail latched comparator
* ------------------------------------------------------------------------------
.subckt comparator cap_p cap_n strobe up vdd vss

* The input stage and the latch have tails of their own, so the latch
* regenerates from the full supply while the input stage integrates slowly
* for gain. At ss_cold a StrongARM's outputs stalled near the inverters' trip
* point for half a nanosecond, where neither of its cross pairs conducts.

* ==============================================================================
* Strobe buffer
* ==============================================================================

xm_sb_n strobe_b strobe   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 3 um of gate on the logic net
xm_sb_p strobe_b strobe   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_ck_n clock    strobe_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; light load, tail and two precharge gates
xm_ck_p clock    strobe_b vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ==============================================================================
* Input stage
* ==============================================================================

xm_in_p di_p cap_p tail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; 4 um2 for offset, as the earlier pair
xm_in_n di_n cap_n tail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; matches xm_in_p
xm_tail tail clock vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, so di falls slowly and the difference grows

xm_pd_p di_p clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharge, clears the last decision
xm_pd_n di_n clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xm_pd_p

* ==============================================================================
* Latch
* ==============================================================================
* Both outputs are held low while di is high. The side whose di falls first
* is released first and is pulled up through the latch's tail.

xm_top  top   strobe_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; latch tail, on from the first inverter
xm_lp_a out_a out_b    top vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; wider than the NMOS, pulls the released side up
xm_lp_b out_b out_a    top vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xm_lp_a
xm_ln_a out_a out_b    vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; regeneration at the trip point
xm_ln_b out_b out_a    vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; matches xm_ln_a
xm_rs_a out_a di_p     vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds out_a low until di_p falls
xm_rs_b out_b di_n     vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xm_rs_a

* ==============================================================================
* Output latch
* ==============================================================================
* The inverters keep the stored decision off the latch, whose loads would
* otherwise differ with it and favour repeating it. out_a rises when cap_p
* is the higher input, which sets up.

xm_os_n set_b   out_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 6 um of latch gates
xm_os_p set_b   out_a vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_or_n reset_b out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xm_os_n
xm_or_p reset_b out_b vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xm_q_p1  up     set_b   vdd    vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drives up and its 8 fF
xm_q_p2  up     up_b    vdd    vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_q_n1  up     set_b   q_mid  vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pair, the slower way down
xm_q_n2  q_mid  up_b    vss    vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_qb_p1 up_b   reset_b vdd    vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; first stage of the way down
xm_qb_p2 up_b   up      vdd    vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_qb_n1 up_b   reset_b qb_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_qb_n2 qb_mid up      vss    vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends comparator
