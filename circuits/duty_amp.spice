* ------------------------------------------------------------------------------
* duty_amp.spice   clock amplifier with analog and DAC duty offsets
* ------------------------------------------------------------------------------
.subckt duty_amp clk_in_p clk_in_n vctrl_p vctrl_n vdac_p vdac_n da_p da_n bias vdd vss

* loads
xrl_p vdd da_p vss rppd w=4u l=7.2u ; 470 ohm, 0.35 V drop at 1.5 mA total
xrl_n vdd da_n vss rppd w=4u l=7.2u ; 470 ohm, 0.35 V drop at 1.5 mA total

* clock pair
xm_clk_p da_n clk_in_p tail_clk vss sg13_lv_nmos w=100u l=0.13u ng=10 ad=17p as=20.4p pd=103.4u ps=124.1u ; 3 uA/um, gm/ID 17 steers with 0.2 V
xm_clk_n da_p clk_in_n tail_clk vss sg13_lv_nmos w=100u l=0.13u ng=10 ad=17p as=20.4p pd=103.4u ps=124.1u ; 3 uA/um, gm/ID 17 steers with 0.2 V
xm_tail_clk tail_clk bias vss vss sg13_lv_nmos w=120u l=1u ng=8 ad=20.4p as=25.5p pd=122.7u ps=153.4u ; 600 uA

* analog pair
xm_ana_p da_n vctrl_p tail_ana vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u ; 15 uA/um, steers fully within the swing of the caps; wider adds drain load on da
xm_ana_n da_p vctrl_n tail_ana vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u ; 15 uA/um, as xm_ana_p
xm_tail_ana tail_ana bias vss vss sg13_lv_nmos w=60u l=1u ng=6 ad=10.2p as=13.6p pd=62.04u ps=82.72u ; 300 uA, about 15 points of reach at 2 GHz for the loop alone

* DAC pair, degenerated
xm_dac_p da_n vdac_p src_dac_p vss sg13_lv_nmos w=30u l=0.13u ng=4 ad=5.1p as=7.65p pd=31.36u ps=47.04u ; 10 uA/um at balance
xm_dac_n da_p vdac_n src_dac_n vss sg13_lv_nmos w=30u l=0.13u ng=4 ad=5.1p as=7.65p pd=31.36u ps=47.04u ; 10 uA/um at balance
xr_degen src_dac_p src_dac_n vss rppd w=1u l=5u ; sets the DAC reach
xm_tail_dac_p src_dac_p bias vss vss sg13_lv_nmos w=60u l=1u ng=4 ad=10.2p as=15.3p pd=61.36u ps=92.04u ; 300 uA
xm_tail_dac_n src_dac_n bias vss vss sg13_lv_nmos w=60u l=1u ng=4 ad=10.2p as=15.3p pd=61.36u ps=92.04u ; 300 uA

.ends duty_amp
