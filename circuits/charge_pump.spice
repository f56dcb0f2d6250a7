* ------------------------------------------------------------------------------
* charge_pump.spice   differential duty-error integrator with CMFB
* ------------------------------------------------------------------------------
.subckt charge_pump clk_out cp_en cp_boost dump ana_sel cap_p cap_n vctrl_p vctrl_n
+ vcm_ref bias vdd vss

* Each cap has its own switched sink, so no charge passes between the two
* sides when the steering inputs overlap or leave a gap. One inverter samples
* clk_out for both sides, so both see the same threshold on its slow edges.
* The p side's flip-flop takes the window enable on a rising clock edge and
* the n side's takes the p side's choice half a period later, so a window
* holds whole switch pulses only, as many of each side, whatever the phase
* of cp_en against clk_out. The sinks are never switched at their feet;
* parked, they sit in triode at zero drain voltage with their channels
* formed, so the bias line is not kicked.

* ==============================================================================
* Steering
* ==============================================================================

* phase chains
* first is clk_out inverted. The p side's switch follows clk_out, so its chain
* has odd inversions to its NOR (5), the n side even (6). Each flip-flop is
* clocked three inversions ahead of the NOR input that it gates.
xfirst_n first clk_out vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; only gate on clk_out, threshold near vdd/2 at tt; drives 18 um of gate
xfirst_p first clk_out vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice the NMOS; the ratio sets the windows' standing duty, about 4 points a micrometre of this PMOS
xpa_n  ck_p  first vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rises with clk_out: clocks the p side's two flip-flops, 14 um of gate
xpa_p  ck_p  first vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpb_n  pc_2  ck_p  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb_p  pc_2  ck_p  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpc_n  pc_3  pc_2  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpc_p  pc_3  pc_2  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpd_n  ph_p  pc_3  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the p side's NOR
xpd_p  ph_p  pc_3  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xna_n  nc_1  first vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; loads first as xpa does
xna_p  nc_1  first vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnb_n  ck_n  nc_1  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rises as clk_out falls: clocks the n side's flip-flop
xnb_p  ck_n  nc_1  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnc_n  nc_3  ck_n  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnc_p  nc_3  ck_n  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnd_n  nc_4  nc_3  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnd_p  nc_4  nc_3  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xne_n  ph_n  nc_4  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the n side's NOR, as xpd
xne_p  ph_n  nc_4  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpdum_n pc_dum pc_3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; loads pc_3 as xnd loads nc_3
xpdum_p pc_dum pc_3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* window enable: win = cp_en and not dump
xwin_n1 idle     cp_en  idle_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwin_n2 idle_mid dump_b vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwin_p1 idle     cp_en  vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwin_p2 idle     dump_b vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwin_in win      idle   vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwin_ip win      idle   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* p side's true single-phase flip-flop: park_p = not win, taken as ck_p rises
xfp_1 fp_a  win  vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp_2 fp_x  ck_p fp_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp_3 fp_x  win  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfp_4 fp_y  ck_p vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfp_5 fp_y  fp_x fp_b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp_6 fp_b  ck_p vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp_7 park_p fp_y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives the NOR's park input
xfp_8 park_p ck_p fp_c vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp_9 fp_c  fp_y vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* n side's flip-flop, equal to the p side's, clocked by ck_n
* It takes park_p, not win, so that a cp_en edge near a clock edge cannot be
* taken by one side and missed by the other. park_p's dip at ck_p's edge
* comes half a period away from ck_n's.
xpw_n  win_p park_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpw_p  win_p park_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfn_1 fn_a  win_p  vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfn_2 fn_x  ck_n fn_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfn_3 fn_x  win_p  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn_4 fn_y  ck_n vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn_5 fn_y  fn_x fn_b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfn_6 fn_b  ck_n vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfn_7 park_n fn_y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfn_8 park_n ck_n fn_c vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfn_9 fn_c  fn_y vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* A flip-flop's output floats while its clock is low. A weak pull-down lets
* a stopped clock leave the pump running, so the analog loop can integrate
* it back to life, and the dump parks both sides whatever the clock does.
xkp_n  park_p  vdd    vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; about 2 uA, the flip-flop's 4 um PMOS overrides it
xkn_n  park_n  vdd    vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdp_p  park_p  dump_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; parks in every dump
xdn_p  park_n  dump_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* switch drivers: clk_p = nor(ph_p, park_p), clk_n = nor(ph_n, park_n). Each
* drives its side's base and boost switches alike, so whatever edge the chains
* leave weighs the same share of the current in a coarse and a fine window.
xsp_n1 clk_p ph_p   vss  vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drives 12 um of switch gate
xsp_n2 clk_p park_p vss  vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsp_p1 sp_m  park_p vdd  vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u ; series pair, four times the NMOS
xsp_p2 clk_p ph_p   sp_m vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
xsn_n1 clk_n ph_n   vss  vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; equal to the p side's NOR
xsn_n2 clk_n park_n vss  vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsn_p1 sn_m  park_n vdd  vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
xsn_p2 clk_n ph_n   sn_m vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u

* switches and cascodes
xsw_p   x_p clk_p tail_p    vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 13 uA/um, a short drop at 40 uA
xsw_n   x_n clk_n tail_n    vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; matches xsw_p
xswb_p  tb_p clk_p tail_boost_p vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=8.68u ps=8.68u ; three times xsw_p for three times the current
xswb_n  tb_n clk_n tail_boost_n vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=8.68u ps=8.68u ; matches xswb_p
* the boost's pulses go to the cap in a coarse window and to vdd in a fine
* one; cp_boost moves only in dumps, so these switches are still in a window
xbx_p   x_p  cp_boost tb_p vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=8.68u ps=8.68u ; as the boost switch
xbx_n   x_n  cp_boost tb_n vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=8.68u ps=8.68u
xbd_p   vdd  cp_boost tb_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; to vdd while the boost is off
xbd_n   vdd  cp_boost tb_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcas_p  cap_p casg_p x_p      vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; 10 uA/um at the boost, leaves x_p room for switch and source
xcas_n  cap_n casg_n x_n      vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; matches xcas_p

* hold = park or park delayed by two inversions, run = not hold
* A true single-phase output dips briefly at the clock edge while it stays
* high. The switches ignore the dip, as it comes while their phase holds them
* off, but the loads and cascodes must not see it in the hold, so they follow
* hold, which passes a park at once and a release two inversions late.
xhp_1n parkp_d1 park_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhp_1p parkp_d1 park_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp_2n parkp_d2 parkp_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhp_2p parkp_d2 parkp_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp_3n run_p park_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhp_4n run_p parkp_d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhp_5p hp_m park_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xhp_6p run_p parkp_d2 hp_m vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xhp_7n hold_p run_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the load switch and the cascode gate driver
xhp_7p hold_p run_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xhn_1n parkn_d1 park_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhn_1p parkn_d1 park_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhn_2n parkn_d2 parkn_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhn_2p parkn_d2 parkn_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhn_3n run_n park_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhn_4n run_n parkn_d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhn_5p hn_m park_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xhn_6p run_n parkn_d2 hn_m vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xhn_7n hold_n run_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the load switch and the cascode gate driver
xhn_7p hold_n run_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cascode gates
* A parked side's cascode gate is pulled to ground, so the cascode is off
* whatever its cap and x node do, and the cap holds. Each side parks a fixed
* time after its own last pulse, the same for both sides at 50 %, so both
* cascodes stop in the same state.
xcgp_p casg_p hold_p vcas vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; brings the 20 fF gate to vcas within 50 ps
xcgp_n casg_p hold_p vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcgn_p casg_n hold_n vcas vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xcgp_p
xcgn_n casg_n hold_n vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* sink sources, never switched
xtail_p       tail_p       bias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; 50 uA mirror, about 40 uA reaches the cap
xtail_n       tail_n       bias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; matches xtail_p
xtail_boost_p tail_boost_p bias vss vss sg13_lv_nmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u ; three times xtail_p for the boost
xtail_boost_n tail_boost_n bias vss vss sg13_lv_nmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u ; matches xtail_boost_p

* ==============================================================================
* Enables
* ==============================================================================

xdump_n dump_b dump   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 26 um of dump PMOS gates at a logic-rate edge
xdump_p dump_b dump   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice xdump_n
xdumpt_n dump_t dump_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the 8 um of dump NMOS gates
xdumpt_p dump_t dump_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice xdumpt_n

* ==============================================================================
* Loads and common-mode feedback
* ==============================================================================

* PMOS loads, gate line shared with the diode
xload_p load_p gate vdd vdd sg13_lv_pmos w=50u l=2u ng=4 ad=8.5p as=12.75p pd=52.04u ps=78.06u ; 100 um2: 0.3 percent current matching, and saturation at the boost's 130 uA
xload_n load_n gate vdd vdd sg13_lv_pmos w=50u l=2u ng=4 ad=8.5p as=12.75p pd=52.04u ps=78.06u ; matches xload_p
xdiode gate gate vdd vdd sg13_lv_pmos w=50u l=2u ng=4 ad=8.5p as=12.75p pd=52.04u ps=78.06u ; 1:1 with each load
* Each load feeds its cap while its side runs and a dummy diode while it is
* parked, so the load never leaves saturation: a load left open went to
* triode, and its channel charge kicked the gate line by 90 mV at every start.
xlsw_p cap_p  hold_p  load_p vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; with the side's sinks, so a parked cap keeps its charge
xlsw_n cap_n  hold_n  load_n vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matches xlsw_p
xlsd_p ldummy run_p   load_p vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; to the dummy while parked
xlsd_n ldummy run_n   load_n vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matches xlsd_p
xldum  ldummy ldummy vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.4 to 0.7 V at the loads' current, inside their saturation

* replicas of the mean cap current
* The base replica and the sense tail never stop, so the gate line stays biased
* through dumps and resets (its 1.25 pF would take 40 ns to recharge).
xrep gate bias vss vss sg13_lv_nmos w=4.4u l=1u ng=1 ad=1.5p as=1.5p pd=9.48u ps=9.48u ; 22 uA, with the feedback's standing 12 uA a side's mean sink current in a fine window at tt, 2 GHz
xrep_boost gate bias rep_foot vss sg13_lv_nmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u ; 100 uA more with the boost: half the boost sink and the charge that its switch shares at 2 GHz
xrep_en    rep_foot cp_boost vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; follows cp_boost alone, so the gate line holds through dumps; under 10 mV drop at 120 uA

* common-mode sense pair
xcm_p vdd cap_p cm_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; senses cap_p, drain to vdd
xcm_n vdd cap_n cm_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; senses cap_n, drain to vdd
xcm_tail cm_tail bias vss vss sg13_lv_nmos w=7.2u l=1u ng=1 ad=2.448p as=2.448p pd=15.08u ps=15.08u ; about 24 uA, a range of 12 uA either way; a resistor here starves at ss_cold
xcm_ref gate vcm_ref cm_tail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice xcm_p, compares with vcm_ref

* ==============================================================================
* Dump and analog outputs
* ==============================================================================

* dumped caps to the common mode
* Both caps are returned to 0.6 vdd, not only shorted, so that every window
* and the analog phase start at the common mode and the loads start in
* saturation. The logic holds dump high in reset and when frozen. The dump
* level has a divider of its own: each dump shares the caps' common-mode
* error with it, and on vcm_ref, which also sets the analog pair's neutral,
* that moved the forward path's duty at a given code as calibration ran.
xeq      cap_p dump_b cap_n   vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; settles 1 V of difference within 1 ns
xdump_pn cap_p dump_t vcm_dump vss sg13_lv_nmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 1 kohm with the PMOS, 0.5 pF settles in one logic cycle
xdump_pp cap_p dump_b vcm_dump vdd sg13_lv_pmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; conducts near vdd, where railed caps sit
xdump_nn cap_n dump_t vcm_dump vss sg13_lv_nmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xdump_pn
xdump_np cap_n dump_b vcm_dump vdd sg13_lv_pmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; matches xdump_pp

* analog control select
* Transmission gates throughout, because a lone NMOS passing 0.72 V has too
* little overdrive to hold vctrl against the feedthrough of the analog pair.
* The short between vctrl_p and vctrl_n keeps the neutral differential near
* zero whatever the common-mode error of the ties.
xana_n ana_b ana_sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; input inverter
xana_p ana_b ana_sel vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input inverter
xant_n ana_t ana_b   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; true-polarity gate drive
xant_p ana_t ana_b   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; true-polarity gate drive

xsel_pp vctrl_p ana_b cap_p   vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; capacitive load only
xsel_pn vctrl_p ana_t cap_p   vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; capacitive load only
xsel_np vctrl_n ana_b cap_n   vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xsel_pp
xsel_nn vctrl_n ana_t cap_n   vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xsel_pn

xtie_pn vctrl_p ana_b vcm_ref vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; with xtie_pp about 1 kohm
xtie_pp vctrl_p ana_t vcm_ref vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; twice xtie_pn, so the gate conducts at vcm_ref at every corner
xtie_nn vctrl_n ana_b vcm_ref vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xtie_pn
xtie_np vctrl_n ana_t vcm_ref vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; matches xtie_pp
xshort_n vctrl_p ana_b vctrl_n vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; shorts the differential feedthrough
xshort_p vctrl_p ana_t vctrl_n vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; twice xshort_n, as the ties

* ==============================================================================
* Passives
* ==============================================================================

* integrating caps
xc_p cap_p vss cap_cmim w=18.2u l=18.2u ; 0.5 pF
xc_n cap_n vss cap_cmim w=18.2u l=18.2u ; 0.5 pF


* reference divider: vcas = 0.9 vdd, vcm_ref = 0.6 vdd, 20 uA
* vcas sits high because at ss_cold the cascode's own Vgs would otherwise push
* the boost source into triode.
xr_top vdd  vcas    vss rppd w=0.5u l=11.75u ; 6 kohm, one unit
xr_mid vcas vcm_ref vss rppd w=0.5u l=35.25u ; 18 kohm, three units
xr_bot vcm_ref vss  vss rppd w=0.5u l=70.5u  ; 36 kohm, six units, vcm_ref source resistance 14 kohm
xc_cm vcm_ref vss cap_cmim w=26u l=26u      ; 1 pF

* dump level, 0.6 vdd, 20 uA
xr_dtop vdd      vcm_dump vss rppd w=0.5u l=47u   ; 24 kohm, four units
xr_dbot vcm_dump vss      vss rppd w=0.5u l=70.5u ; 36 kohm, six units
xc_dump vcm_dump vss cap_cmim w=26u l=26u          ; 1 pF
xc_cas vcas vss cap_cmim w=36.5u l=36.5u    ; 2 pF: each window's two cascode gates take 40 fC, 20 mV

.ends charge_pump
