* ------------------------------------------------------------------------------
* charge_pump.spice   differential duty-error integrator with CMFB
* ------------------------------------------------------------------------------
.subckt charge_pump clk_out cp_en cp_boost dump ana_sel cap_p cap_n vctrl_p vctrl_n
+ vcm_ref bias vdd vss

* Each cap has its own switched sink, so no charge passes between the two
* sides when the steering inputs overlap or leave a gap. One inverter samples
* clk_out for both sides, so both see the same threshold on its slow edges,
* and the last stages of both paths are driven by fast internal edges.

* ==============================================================================
* Steering
* ==============================================================================

* local phase splitter
xfirst_n  first  clk_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only gate on clk_out, threshold near vdd/2 at tt
xfirst_p  first  clk_out vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u ; 1.9 um centres the corrected duty at tt, about 4 points per um
xtrue_n   clk_p  first   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 12 um of switch gates
xtrue_p   clk_p  first   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the NMOS for equal edges
xmid_n    second first   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; loads first as xtrue does
xmid_p    second first   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xtrue_p
xcomp_n   clk_n  second  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; equal to xtrue, drives equal gates
xcomp_p   clk_n  second  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xtrue_p

* switches and cascodes
xsw_p   x_p clk_p tail_p       vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 13 uA/um, a short drop at 40 uA
xsw_n   x_n clk_n tail_n       vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; matches xsw_p
xswb_p  x_p clk_p tail_boost_p vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=8.68u ps=8.68u ; three times xsw_p for three times the current
xswb_n  x_n clk_n tail_boost_n vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=8.68u ps=8.68u ; matches xswb_p
xcas_p  cap_p vcas x_p         vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; 10 uA/um at the boost, leaves x_p room for switch and source
xcas_n  cap_n vcas x_n         vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; matches xcas_p

* sink sources
xtail_p       tail_p       bias foot_p       vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; 50 uA mirror, about 40 uA reaches the cap
xtail_n       tail_n       bias foot_n       vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; matches xtail_p
xtail_boost_p tail_boost_p bias foot_boost_p vss sg13_lv_nmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u ; three times xtail_p for the boost
xtail_boost_n tail_boost_n bias foot_boost_n vss sg13_lv_nmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u ; matches xtail_boost_p

* ==============================================================================
* Enables
* ==============================================================================
* Each side has its own foot. A shared foot carries both sinks while clk_p and
* clk_n overlap, and its drop then takes current from the side that stays on,
* which read as 0.6 point of duty with the boost.

* feet, low while the pump integrates
xrun_np foot_p idle_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u ; 200 uA with under 5 mV drop
xrun_pp foot_p idle_b vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the sources off while idle
xrun_nn foot_n idle_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u ; matches xrun_np
xrun_pn foot_n idle_b vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xrun_pp

* boost feet, returned through the side's own foot
xboost_np foot_boost_p cp_boost foot_p vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u ; 150 uA with under 5 mV drop
xboost_pp foot_boost_p cp_boost vdd    vdd sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns the boost sources off
xboost_nn foot_boost_n cp_boost foot_n vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u ; matches xboost_np
xboost_pn foot_boost_n cp_boost vdd    vdd sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xboost_pp

xdump_n dump_b dump   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 26 um of dump PMOS gates at a logic-rate edge
xdump_p dump_b dump   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice xdump_n
xdumpt_n dump_t dump_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the 8 um of dump NMOS gates
xdumpt_p dump_t dump_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice xdumpt_n

* idle = nand(cp_en, dump_b), high whenever the pump is not integrating
* Idle stops the sinks and opens the loads. With dump low the caps then hold
* their charge for the comparator, and with dump high they go to vcm_ref.
xidle_n1 idle     cp_en  idle_mid vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives xidleb alone, a logic-rate edge is enough
xidle_n2 idle_mid dump_b vss      vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; in series with xidle_n1
xidle_p1 idle     cp_en  vdd      vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; parallel pull-up, each alone matches the series NMOS pair
xidle_p2 idle     dump_b vdd      vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xidle_p1
xidleb_n idle_b   idle   vss      vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the feet
xidleb_p idle_b   idle   vdd      vdd sg13_lv_pmos w=4u   l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice xidleb_n for equal edges

* ==============================================================================
* Loads and common-mode feedback
* ==============================================================================

* PMOS loads, gate line shared with the diode
xload_p load_p gate vdd vdd sg13_lv_pmos w=25u l=2u ng=2 ad=4.25p as=8.5p pd=25.68u ps=51.36u ; 50 um2 for 0.4 percent current matching
xload_n load_n gate vdd vdd sg13_lv_pmos w=25u l=2u ng=2 ad=4.25p as=8.5p pd=25.68u ps=51.36u ; matches xload_p
xdiode gate gate vdd vdd sg13_lv_pmos w=25u l=2u ng=2 ad=4.25p as=8.5p pd=25.68u ps=51.36u ; 1:1 with each load
xlsw_p cap_p idle load_p vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; opens the load while idle, so a held cap keeps its charge
xlsw_n cap_n idle load_n vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matches xlsw_p

* replicas of the mean cap current
* The base replica and the sense tail never stop, so the gate line stays biased
* through dumps and resets (its 1.25 pF would take 40 ns to recharge).
xrep gate bias vss vss sg13_lv_nmos w=4.4u l=1u ng=1 ad=1.5p as=1.5p pd=9.48u ps=9.48u ; 17 uA, the feedback adds 0 to 24 uA; centred on the mean sink at tt, 2 GHz
xrep_boost gate bias rep_foot vss sg13_lv_nmos w=12u l=1u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; 46 uA more with the boost, so the feedback holds the caps near vcm_ref through a coarse window
xrep_en    rep_foot cp_boost vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; follows cp_boost alone, so the gate line holds through dumps

* common-mode sense pair
xcm_p vdd cap_p cm_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; senses cap_p, drain to vdd
xcm_n vdd cap_n cm_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; senses cap_n, drain to vdd
xcm_tail cm_tail bias vss vss sg13_lv_nmos w=7.2u l=1u ng=1 ad=2.448p as=2.448p pd=15.08u ps=15.08u ; about 24 uA, a range of 12 uA either way; a resistor here starves at ss_cold
xcm_ref gate vcm_ref cm_tail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice xcm_p, compares with vcm_ref

* ==============================================================================
* Dump and analog outputs
* ==============================================================================

* dumped caps to the common mode
* Both caps are returned to vcm_ref, not only shorted, so that every window and
* the analog phase start at the common mode and the loads start in saturation.
* The logic holds dump high in reset and when frozen.
xeq      cap_p dump_b cap_n   vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; settles 1 V of difference within 1 ns
xdump_pn cap_p dump_t vcm_ref vss sg13_lv_nmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 1 kohm with the PMOS, 0.5 pF settles in one logic cycle
xdump_pp cap_p dump_b vcm_ref vdd sg13_lv_pmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; conducts near vdd, where railed caps sit
xdump_nn cap_n dump_t vcm_ref vss sg13_lv_nmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xdump_pn
xdump_np cap_n dump_b vcm_ref vdd sg13_lv_pmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; matches xdump_pp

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
xc_cm vcm_ref vss cap_cmim w=26u l=26u      ; 1 pF against dumps; the coarse windows of the typical run still pull it down by 0.12 V
xc_cas vcas vss cap_cmim w=8.2u l=8.2u      ; 0.1 pF against kicks from the cascodes

.ends charge_pump
