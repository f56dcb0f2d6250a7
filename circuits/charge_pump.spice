* ------------------------------------------------------------------------------
* charge_pump.spice   differential duty-error integrator with CMFB
* ------------------------------------------------------------------------------
.subckt charge_pump clk_out cp_en cp_boost dump ana_sel cap_p cap_n vctrl_p vctrl_n
+ vcm_ref bias vdd vss

* The pair steers one shared tail, so only the pair and its inverter set the
* sensed duty. Because clk_b lags clk_out, the tail node dips at the falling edge
* of clk_out and is lifted at the rising edge. The pair and inverter sizes are
* chosen so that the two charges cancel at tt (within 0.7 point over corners);
* resize them together.

* ==============================================================================
* Steering
* ==============================================================================

* local inverter of clk_out
xinv_n clk_b clk_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sized with the pair for equal gap and overlap charge
xinv_p clk_b clk_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sized with the pair for equal gap and overlap charge

* steering pair and cascodes
xsw_p x_p clk_out tail vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 3u nulls the sensed offset at tt, 2u and 4u miss by 2 points
xsw_n x_n clk_b tail vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; matches xsw_p
xswb_p x_p clk_out tail_boost vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=8.68u ps=8.68u ; three times xsw_p, so the boost pair keeps its timing
xswb_n x_n clk_b tail_boost vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=8.68u ps=8.68u ; matches xswb_p
xcas_p cap_p vcas x_p vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; keeps the cap voltage off the tail node
xcas_n cap_n vcas x_n vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xcas_p

* tail sources
xtail tail bias foot_run vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; 50 uA mirror, about 40 uA reaches the caps
xtail_boost tail_boost bias foot_boost vss sg13_lv_nmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u ; three times xtail for the boost

* ==============================================================================
* Enables
* ==============================================================================

* foot_run = nand(cp_en, dump_b), low while the pump runs
xrun_en run_mid cp_en vss vss sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u ; carries up to 290 uA with under 5 mV drop
xrun_dump foot_run dump_b run_mid vss sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u ; in series with xrun_en
xrun_pen foot_run cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls the foot high when stopped
xrun_pdump foot_run dump_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls the foot high during a dump

* foot_boost = not cp_boost, returned through foot_run
xboost_n foot_boost cp_boost foot_run vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u ; carries 180 uA with under 5 mV drop
xboost_p foot_boost cp_boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns the boost sources off

xdump_n dump_b dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; input inverter
xdump_p dump_b dump vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input inverter

* ==============================================================================
* Loads and common-mode feedback
* ==============================================================================

* PMOS loads, gate line shared with the diode
xload_p load_p gate vdd vdd sg13_lv_pmos w=25u l=2u ng=2 ad=4.25p as=8.5p pd=25.68u ps=51.36u ; 50 um2 for 0.4 percent current matching
xload_n load_n gate vdd vdd sg13_lv_pmos w=25u l=2u ng=2 ad=4.25p as=8.5p pd=25.68u ps=51.36u ; matches xload_p
xdiode gate gate vdd vdd sg13_lv_pmos w=25u l=2u ng=2 ad=4.25p as=8.5p pd=25.68u ps=51.36u ; 1:1 with each load
xlsw_p cap_p foot_run load_p vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; opens the load during a dump, so the common mode holds
xlsw_n cap_n foot_run load_n vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matches xlsw_p

* replicas of the mean cap current
* The base replica and the sense tail never stop, so the gate line stays biased
* through dumps and resets (its 1.25 pF would take 40 ns to recharge).
xrep gate bias vss vss sg13_lv_nmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u ; 17 uA, the feedback supplies the rest of 20 uA
xrep_boost gate bias foot_boost vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u ; 60 uA more with the boost

* common-mode sense pair
xcm_p vdd cap_p cm_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; senses cap_p, drain to vdd
xcm_n vdd cap_n cm_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; senses cap_n, drain to vdd
xcm_ref gate vcm_ref cm_tail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice xcm_p, compares with vcm_ref

* ==============================================================================
* Equalizer and analog outputs
* ==============================================================================

xeq cap_p dump_b cap_n vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; settles 1 V of difference within 1 ns

xana_n ana_b ana_sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; input inverter
xana_p ana_b ana_sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input inverter
xsel_p vctrl_p ana_b cap_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; capacitive load only
xsel_n vctrl_n ana_b cap_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xsel_p
xtie_p vctrl_p ana_b vcm_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds vctrl_p at vcm_ref when ana_sel = 0
xtie_n vctrl_n ana_b vcm_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xtie_p

* ==============================================================================
* Passives
* ==============================================================================

* integrating caps
xc_p cap_p vss cap_cmim w=18.2u l=18.2u ; 0.5 pF
xc_n cap_n vss cap_cmim w=18.2u l=18.2u ; 0.5 pF

* common-mode feedback tail
xr_cm cm_tail vss vss rppd w=0.5u l=128u ; 65 kohm, about 6 uA

* reference divider: vcas = 0.8 vdd, vcm_ref = 0.6 vdd, 5 uA
xr_top vdd vcas vss rppd w=0.5u l=94u       ; 48 kohm unit
xr_mid vcas vcm_ref vss rppd w=0.5u l=94u   ; 48 kohm unit
xr_bot1 vcm_ref bot1 vss rppd w=0.5u l=94u  ; 48 kohm unit
xr_bot2 bot1 bot2 vss rppd w=0.5u l=94u     ; 48 kohm unit
xr_bot3 bot2 vss vss rppd w=0.5u l=94u      ; 48 kohm unit
xc_cm vcm_ref vss cap_cmim w=11.5u l=11.5u  ; 0.2 pF against kicks from the ties and sense pair
xc_cas vcas vss cap_cmim w=8.2u l=8.2u      ; 0.1 pF against kicks from the cascodes

.ends charge_pump
