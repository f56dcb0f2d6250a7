* ------------------------------------------------------------------------------
* prescaler.spice   input receiver and divide-by-four TSPC chain
* ------------------------------------------------------------------------------
.subckt prescaler clk_in_p clk_in_n div_en div_clk bias vdd vss

* enable
* The inverter's NMOS also closes the tail to vss, so en_b rising to vdd
* cuts the receiver current with no extra switch. The receiver output is
* parked high, not low, because a low amp would draw the tail current from
* en_b through the pair.
xm_en_n en_b div_en vss vss sg13_lv_nmos w=36u l=0.13u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u ; carries the tail with about 8 mV drop
xm_en_p en_b div_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; also drives two hold gates

* receiver
xm_tail tail bias en_b vss sg13_lv_nmos w=90u l=1u ng=9 ad=18.6p as=18.6p pd=103.72u ps=103.72u ; 10 um fingers like the reference diode, about 375 uA: amp must swing within a 175 ps half-cycle at ss_cold
xm_in_p mirror clk_in_p tail vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u ; scaled with the tail, 11 to 13 fF on each input
xm_in_n amp clk_in_n tail vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u
xm_load_d mirror mirror vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u ; copy at 3:4 so amp falls about as fast as it rises
xm_load_o amp mirror vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1 ad=2.295p as=2.295p pd=14.18u ps=14.18u
xr_keep vdd amp vss rppd w=0.5u l=96u ; about 50 kohm, holds the output high when stopped
xm_clk_n clk_div amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives four clock gates of the first stage; a 3/3 um inverter kept the code unloaded at ff, -40 C
xm_clk_p clk_div amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* divide-by-two stages
* Each stage is a positive-edge TSPC flip-flop with its inverted output fed
* back to its data input. When stopped, the clock rests low and the hold
* device grounds the output, so every node is driven statically.

* stage 1
xm_s1_1 pre1 half vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; PMOS twice the NMOS width
xm_s1_2 first1 clk_div pre1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_s1_3 first1 half vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s1_4 second1 clk_div vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_s1_5 second1 first1 eval1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s1_6 eval1 clk_div vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s1_7 half second1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_s1_8 half clk_div out1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s1_9 out1 second1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s1_hold half en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the stage while stopped

* stage 2
xm_s2_1 pre2 div_clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_s2_2 first2 half pre2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_s2_3 first2 div_clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s2_4 second2 half vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_s2_5 second2 first2 eval2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s2_6 eval2 half vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s2_7 div_clk second2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_s2_8 div_clk half out2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s2_9 out2 second2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s2_hold div_clk en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends prescaler
