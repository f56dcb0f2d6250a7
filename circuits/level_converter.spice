* ------------------------------------------------------------------------------
* level_converter.spice   small-swing to CMOS clock converter and driver
* ------------------------------------------------------------------------------
* Two mirror-loaded amplifiers with swapped inputs feed two latched inverter
* pairs. Each clock edge is then made of one fast direct edge and one slow
* mirror edge, and the latches hold both sides to the same crossing, so the
* mirror delay and the inverter thresholds do not shift the duty.

.subckt level_converter da_p da_n clk_out bias vdd vss

* amplifier a, output falls with da_p
xm_in_a1   mirror_a da_n     tail_a vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.02p  as=2.04p  pd=6.68u  ps=13.36u  ; switches fully on 0.15 V of da
xm_in_a2   amp_a    da_p     tail_a vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.02p  as=2.04p  pd=6.68u  ps=13.36u  ; switches fully on 0.15 V of da
xm_tail_a  tail_a   bias     vss    vss sg13_lv_nmos w=80u  l=1u    ng=8 ad=13.6p  as=17p    pd=82.72u ps=103.4u  ; 400 uA, slews amp_a 1 V in 60 ps at tt
xm_load_a1 mirror_a mirror_a vdd    vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u   ; small mirror pole, 0.3 V headroom at ss_cold
xm_load_a2 amp_a    mirror_a vdd    vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u   ; matches the diode

* amplifier b, output falls with da_n
xm_in_b1   mirror_b da_p     tail_b vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.02p  as=2.04p  pd=6.68u  ps=13.36u  ; as amplifier a
xm_in_b2   amp_b    da_n     tail_b vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.02p  as=2.04p  pd=6.68u  ps=13.36u  ; as amplifier a
xm_tail_b  tail_b   bias     vss    vss sg13_lv_nmos w=80u  l=1u    ng=8 ad=13.6p  as=17p    pd=82.72u ps=103.4u  ; as amplifier a
xm_load_b1 mirror_b mirror_b vdd    vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u   ; as amplifier a
xm_load_b2 amp_b    mirror_b vdd    vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u   ; as amplifier a

* first latched pair
* The cross-coupled inverters are half the strength of the inverters that
* drive them. Equal strength stalls short pulses at ss_cold, and a quarter
* leaves each side on its own threshold (3 points at tt, 105 C).
xm_inv_an  rail_p   amp_a    vss    vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u   ; light load on amp_a
xm_inv_ap  rail_p   amp_a    vdd    vdd sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u  ; twice the NMOS for equal edges
xm_inv_bn  rail_n   amp_b    vss    vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  ; as xm_inv_an
xm_inv_bp  rail_n   amp_b    vdd    vdd sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u  ; as xm_inv_ap
xm_x_pn    rail_p   rail_n   vss    vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u  ps=2.18u  ; half strength
xm_x_pp    rail_p   rail_n   vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  ; half of xm_inv_ap
xm_x_nn    rail_n   rail_p   vss    vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u  ps=2.18u  ; as xm_x_pn
xm_x_np    rail_n   rail_p   vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  ; as xm_x_pp

* second latched pair
* A single rail into the driver lost 47 ps of a 175 ps pulse at ss_cold,
* because each rail alone crosses its threshold late on the slow side. The
* second pair keeps the crossing differential up to the driver.
xm_pre_pn  pre_n    rail_p   vss    vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  ; as the first pair, fanout 2 into the next
xm_pre_pp  pre_n    rail_p   vdd    vdd sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u  ; twice the NMOS for equal edges
xm_pre_nn  pre_p    rail_n   vss    vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  ; as xm_pre_pn
xm_pre_np  pre_p    rail_n   vdd    vdd sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u  ; as xm_pre_pp
xm_y_pn    pre_p    pre_n    vss    vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u  ps=2.18u  ; half strength
xm_y_pp    pre_p    pre_n    vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  ; half of xm_pre_pp
xm_y_nn    pre_n    pre_p    vss    vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u  ps=2.18u  ; as xm_y_pn
xm_y_np    pre_n    pre_p    vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  ; as xm_y_pp

* driver
xm_dum_n   drive_dummy pre_n vss    vss sg13_lv_nmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u   ; loads pre_n as the driver loads pre_p
xm_dum_p   drive_dummy pre_n vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2 ad=1.02p  as=2.04p  pd=6.68u  ps=13.36u  ; as xm_inv_p
xm_inv_n   drive    pre_p    vss    vss sg13_lv_nmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u   ; fanout 3 into the driver
xm_inv_p   drive    pre_p    vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2 ad=1.02p  as=2.04p  pd=6.68u  ps=13.36u  ; twice the NMOS for equal edges
xm_drv_n   clk_out  drive    vss    vss sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.7p   as=3.4p   pd=10.68u ps=21.36u  ; 50 fF edges below 60 ps
xm_drv_p   clk_out  drive    vdd    vdd sg13_lv_pmos w=20u  l=0.13u ng=4 ad=3.4p   as=5.1p   pd=21.36u ps=32.04u  ; 50 fF edges below 60 ps

.ends level_converter
