* ------------------------------------------------------------------------------
* current_dac.spice   8-bit binary-weighted steered current DAC
* ------------------------------------------------------------------------------
.subckt current_dac code0 code1 code2 code3 code4 code5 code6 code7 vdac_p vdac_n bias vdd vss

* local reference
* The bias line is copied with the reference diode's own 10 um finger, because
* a narrower copy at the same L loses a fifth of its current to the narrow-width
* effect. A 4:1 PMOS mirror then feeds 12.5 uA to a local diode of eighteen unit
* fingers (0.8 um at L = 2 um), the same fingers as the weighted sources.
* Two extra fingers make up for the higher drain voltage of the sources.
xm_ref_in ref_p bias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 50 uA, same geometry as the reference diode
xm_ref_pd ref_p ref_p vdd vdd sg13_lv_pmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; four 8 um fingers, keeps ref_p up at ss_cold
xm_ref_po vcs ref_p vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; one finger, 12.5 uA
xm_ref_nd vcs vcs vss vss sg13_lv_nmos w=14.4u l=2u ng=18 ad=2.736p as=2.976p pd=21.24u ps=23.44u ; 18 unit fingers, the weighted sources sit 0.3 V higher in drain

* loads
xr_p vdd vdac_p vss rppd w=1u l=7.9u ; 2.0 kohm, 0.43 V at the 209 uA full scale
xr_n vdd vdac_n vss rppd w=1u l=7.9u ; 2.0 kohm, 0.43 V at the 209 uA full scale

* The DAC pair's gate-source capacitance couples the clock into vdac_p and
* vdac_n, which the 2.0 kohm loads alone leave moving by 80 mV and rectify
* into an offset. 0.2 pF holds them and still settles a step to 1 % in 2 ns.
xc_p vdac_p vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, 0.4 ns with the load
xc_n vdac_n vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, 0.4 ns with the load

* weighted cells
* The n-side switch is driven by the code input itself and the p-side switch by
* the cell's inverter, so the gate of either switch is at vdd whatever the code
* and the tail node does not move between codes. A second inverter per bit would
* exceed the device budget.

* bit 7
xm_inn7 code7b code7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives 6.4 um switch
xm_inp7 code7b code7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_swn7 vdac_n code7 tail7 vss sg13_lv_nmos w=6.4u l=0.13u ng=4 ad=1.216p as=1.696p pd=7.92u ps=11.72u ; about 15 uA/um with the gate at vdd
xm_swp7 vdac_p code7b tail7 vss sg13_lv_nmos w=6.4u l=0.13u ng=4 ad=1.216p as=1.696p pd=7.92u ps=11.72u
xm_src7 tail7 vcs vss vss sg13_lv_nmos w=102.4u l=2u ng=128 ad=19.456p as=19.696p pd=151.04u ps=153.24u ; 128 unit fingers

* bit 6
xm_inn6 code6b code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_inp6 code6b code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_swn6 vdac_n code6 tail6 vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.088p pd=3.96u ps=7.76u ; scaled with the bit current
xm_swp6 vdac_p code6b tail6 vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.088p pd=3.96u ps=7.76u
xm_src6 tail6 vcs vss vss sg13_lv_nmos w=51.2u l=2u ng=64 ad=9.728p as=9.968p pd=75.52u ps=77.72u ; 64 unit fingers

* bit 5
xm_inn5 code5b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_inp5 code5b code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_swn5 vdac_n code5 tail5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; scaled with the bit current
xm_swp5 vdac_p code5b tail5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_src5 tail5 vcs vss vss sg13_lv_nmos w=25.6u l=2u ng=32 ad=4.864p as=5.104p pd=37.76u ps=39.96u ; 32 unit fingers

* bit 4
xm_inn4 code4b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives 0.8 um switch
xm_inp4 code4b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_swn4 vdac_n code4 tail4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; scaled with the bit current
xm_swp4 vdac_p code4b tail4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xm_src4 tail4 vcs vss vss sg13_lv_nmos w=12.8u l=2u ng=16 ad=2.432p as=2.672p pd=18.88u ps=21.08u ; 16 unit fingers

* bit 3
xm_inn3 code3b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_inp3 code3b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_swn3 vdac_n code3 tail3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; scaled with the bit current
xm_swp3 vdac_p code3b tail3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xm_src3 tail3 vcs vss vss sg13_lv_nmos w=6.4u l=2u ng=8 ad=1.216p as=1.456p pd=9.44u ps=11.64u ; 8 unit fingers

* bit 2
xm_inn2 code2b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_inp2 code2b code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_swn2 vdac_n code2 tail2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u ; scaled with the bit current
xm_swp2 vdac_p code2b tail2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm_src2 tail2 vcs vss vss sg13_lv_nmos w=3.2u l=2u ng=4 ad=0.608p as=0.848p pd=4.72u ps=6.92u ; 4 unit fingers

* bit 1
xm_inn1 code1b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_inp1 code1b code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_swn1 vdac_n code1 tail1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xm_swp1 vdac_p code1b tail1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_src1 tail1 vcs vss vss sg13_lv_nmos w=1.6u l=2u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u ; 2 unit fingers

* bit 0
xm_inn0 code0b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_inp0 code0b code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_swn0 vdac_n code0 tail0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xm_swp0 vdac_p code0b tail0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_src0 tail0 vcs vss vss sg13_lv_nmos w=0.8u l=2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; 1 unit finger

.ends current_dac
