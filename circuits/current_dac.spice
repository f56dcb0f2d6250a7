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
* Bit 7's 128 fingers stepped 0.21 LSB more than bits 0 to 6 together at
* ss_cold (0.09 at tt, 0.03 at ff_hot), which took the step from code 127 to
* 128 at 2 GHz to 0.40 point; drawn 0.15 % narrower, they give up about
* 0.19 LSB at every corner.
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
* Each switch pair is driven make-before-break. The code and its complement
* reach the two gates through equal delays, an inverter on one path and a
* pass gate on the other, and the last stage turns a gate on fast and off
* slowly, so a falling bit never leaves its source with both switches off.
* A source left off discharged its tail node, which then drew a glitch of
* four steps from the output as it recharged, with 0.5 ns to recover. Bits
* 5 to 7 repeat the unit driver as two, four and eight fingers.

* bit 7
xm_inn7 codeb7 code7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u ; input inverter, first stage of the complement path
xm_inp7 codeb7 code7 vdd vdd sg13_lv_pmos w=2.592u l=0.13u ng=8 ad=0.4925p as=0.5897p pd=5.632u ps=6.88u
xm_tgn7 coded7 vdd code7 vss sg13_lv_nmos w=1.2u l=0.205u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u ; pass gate, holds the true path to the inverter's delay
xm_tgp7 coded7 vss code7 vdd sg13_lv_pmos w=2.256u l=0.205u ng=8 ad=0.4286p as=0.5132p pd=5.296u ps=6.46u
xm_mpn7 drive_p7 codeb7 vss vss sg13_lv_nmos w=1.272u l=0.13u ng=8 ad=0.2417p as=0.2894p pd=4.312u ps=5.23u ; second stage, restores the edge after the pass gate
xm_mpp7 drive_p7 codeb7 vdd vdd sg13_lv_pmos w=3.816u l=0.13u ng=8 ad=0.725p as=0.8681p pd=6.856u ps=8.41u
xm_mnn7 drive_n7 coded7 vss vss sg13_lv_nmos w=1.272u l=0.13u ng=8 ad=0.2417p as=0.2894p pd=4.312u ps=5.23u
xm_mnp7 drive_n7 coded7 vdd vdd sg13_lv_pmos w=3.816u l=0.13u ng=8 ad=0.725p as=0.8681p pd=6.856u ps=8.41u
xm_dnn7 gate_n7 drive_n7 vss vss sg13_lv_nmos w=1.52u l=0.13u ng=8 ad=0.2888p as=0.3458p pd=4.56u ps=5.54u ; switch driver, weak NMOS and strong PMOS so a switch turns on before its twin turns off
xm_dnp7 gate_n7 drive_n7 vdd vdd sg13_lv_pmos w=4.08u l=0.13u ng=8 ad=0.7752p as=0.9282p pd=7.12u ps=8.74u
xm_dpn7 gate_p7 drive_p7 vss vss sg13_lv_nmos w=1.52u l=0.13u ng=8 ad=0.2888p as=0.3458p pd=4.56u ps=5.54u
xm_dpp7 gate_p7 drive_p7 vdd vdd sg13_lv_pmos w=4.08u l=0.13u ng=8 ad=0.7752p as=0.9282p pd=7.12u ps=8.74u
xm_swn7_0 vdac_n gate_n7 tail7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; the 6.4 um switch as four unit instances, as bit 6's two
xm_swn7_1 vdac_n gate_n7 tail7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swn7_2 vdac_n gate_n7 tail7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swn7_3 vdac_n gate_n7 tail7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swp7_0 vdac_p gate_p7 tail7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swp7_1 vdac_p gate_p7 tail7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swp7_2 vdac_p gate_p7 tail7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swp7_3 vdac_p gate_p7 tail7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_src7 tail7 vcs vss vss sg13_lv_nmos w=102.25u l=2u ng=128 ad=19.43p as=19.67p pd=150.74u ps=152.94u ; 128 unit fingers, 0.15 % narrower: trims the major carry

* bit 6
xm_inn6 codeb6 code6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u
xm_inp6 codeb6 code6 vdd vdd sg13_lv_pmos w=1.296u l=0.13u ng=4 ad=0.2462p as=0.3434p pd=2.816u ps=4.064u
xm_tgn6 coded6 vdd code6 vss sg13_lv_nmos w=0.6u l=0.205u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u
xm_tgp6 coded6 vss code6 vdd sg13_lv_pmos w=1.128u l=0.205u ng=4 ad=0.2143p as=0.2989p pd=2.648u ps=3.812u
xm_mpn6 drive_p6 codeb6 vss vss sg13_lv_nmos w=0.636u l=0.13u ng=4 ad=0.1208p as=0.1685p pd=2.156u ps=3.074u
xm_mpp6 drive_p6 codeb6 vdd vdd sg13_lv_pmos w=1.908u l=0.13u ng=4 ad=0.3625p as=0.5056p pd=3.428u ps=4.982u
xm_mnn6 drive_n6 coded6 vss vss sg13_lv_nmos w=0.636u l=0.13u ng=4 ad=0.1208p as=0.1685p pd=2.156u ps=3.074u
xm_mnp6 drive_n6 coded6 vdd vdd sg13_lv_pmos w=1.908u l=0.13u ng=4 ad=0.3625p as=0.5056p pd=3.428u ps=4.982u
xm_dnn6 gate_n6 drive_n6 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=4 ad=0.1444p as=0.2014p pd=2.28u ps=3.26u
xm_dnp6 gate_n6 drive_n6 vdd vdd sg13_lv_pmos w=2.04u l=0.13u ng=4 ad=0.3876p as=0.5406p pd=3.56u ps=5.18u
xm_dpn6 gate_p6 drive_p6 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=4 ad=0.1444p as=0.2014p pd=2.28u ps=3.26u
xm_dpp6 gate_p6 drive_p6 vdd vdd sg13_lv_pmos w=2.04u l=0.13u ng=4 ad=0.3876p as=0.5406p pd=3.56u ps=5.18u
xm_swn6_0 vdac_n gate_n6 tail6 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swn6_1 vdac_n gate_n6 tail6 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swp6_0 vdac_p gate_p6 tail6 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_swp6_1 vdac_p gate_p6 tail6 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_src6 tail6 vcs vss vss sg13_lv_nmos w=51.2u l=2u ng=64 ad=9.728p as=9.968p pd=75.52u ps=77.72u ; 64 unit fingers

* bit 5
xm_inn5 codeb5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u
xm_inp5 codeb5 code5 vdd vdd sg13_lv_pmos w=0.648u l=0.13u ng=2 ad=0.1231p as=0.2203p pd=1.408u ps=2.656u
xm_tgn5 coded5 vdd code5 vss sg13_lv_nmos w=0.3u l=0.205u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u
xm_tgp5 coded5 vss code5 vdd sg13_lv_pmos w=0.564u l=0.205u ng=2 ad=0.1072p as=0.1918p pd=1.324u ps=2.488u
xm_mpn5 drive_p5 codeb5 vss vss sg13_lv_nmos w=0.318u l=0.13u ng=2 ad=0.06042p as=0.1081p pd=1.078u ps=1.996u
xm_mpp5 drive_p5 codeb5 vdd vdd sg13_lv_pmos w=0.954u l=0.13u ng=2 ad=0.1813p as=0.3244p pd=1.714u ps=3.268u
xm_mnn5 drive_n5 coded5 vss vss sg13_lv_nmos w=0.318u l=0.13u ng=2 ad=0.06042p as=0.1081p pd=1.078u ps=1.996u
xm_mnp5 drive_n5 coded5 vdd vdd sg13_lv_pmos w=0.954u l=0.13u ng=2 ad=0.1813p as=0.3244p pd=1.714u ps=3.268u
xm_dnn5 gate_n5 drive_n5 vss vss sg13_lv_nmos w=0.38u l=0.13u ng=2 ad=0.0722p as=0.1292p pd=1.14u ps=2.12u
xm_dnp5 gate_n5 drive_n5 vdd vdd sg13_lv_pmos w=1.02u l=0.13u ng=2 ad=0.1938p as=0.3468p pd=1.78u ps=3.4u
xm_dpn5 gate_p5 drive_p5 vss vss sg13_lv_nmos w=0.38u l=0.13u ng=2 ad=0.0722p as=0.1292p pd=1.14u ps=2.12u
xm_dpp5 gate_p5 drive_p5 vdd vdd sg13_lv_pmos w=1.02u l=0.13u ng=2 ad=0.1938p as=0.3468p pd=1.78u ps=3.4u
xm_swn5 vdac_n gate_n5 tail5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; scaled with the bit current
xm_swp5 vdac_p gate_p5 tail5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm_src5 tail5 vcs vss vss sg13_lv_nmos w=25.6u l=2u ng=32 ad=4.864p as=5.104p pd=37.76u ps=39.96u ; 32 unit fingers

* bit 4
xm_inn4 codeb4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_inp4 codeb4 code4 vdd vdd sg13_lv_pmos w=0.324u l=0.13u ng=1 ad=0.1102p as=0.1102p pd=1.328u ps=1.328u
xm_tgn4 coded4 vdd code4 vss sg13_lv_nmos w=0.15u l=0.205u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_tgp4 coded4 vss code4 vdd sg13_lv_pmos w=0.282u l=0.205u ng=1 ad=0.09588p as=0.09588p pd=1.244u ps=1.244u
xm_mpn4 drive_p4 codeb4 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mpp4 drive_p4 codeb4 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_mnn4 drive_n4 coded4 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mnp4 drive_n4 coded4 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_dnn4 gate_n4 drive_n4 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dnp4 gate_n4 drive_n4 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_dpn4 gate_p4 drive_p4 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dpp4 gate_p4 drive_p4 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_swn4 vdac_n gate_n4 tail4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; scaled with the bit current
xm_swp4 vdac_p gate_p4 tail4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xm_src4 tail4 vcs vss vss sg13_lv_nmos w=12.8u l=2u ng=16 ad=2.432p as=2.672p pd=18.88u ps=21.08u ; 16 unit fingers

* bit 3
xm_inn3 codeb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_inp3 codeb3 code3 vdd vdd sg13_lv_pmos w=0.324u l=0.13u ng=1 ad=0.1102p as=0.1102p pd=1.328u ps=1.328u
xm_tgn3 coded3 vdd code3 vss sg13_lv_nmos w=0.15u l=0.205u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_tgp3 coded3 vss code3 vdd sg13_lv_pmos w=0.282u l=0.205u ng=1 ad=0.09588p as=0.09588p pd=1.244u ps=1.244u
xm_mpn3 drive_p3 codeb3 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mpp3 drive_p3 codeb3 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_mnn3 drive_n3 coded3 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mnp3 drive_n3 coded3 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_dnn3 gate_n3 drive_n3 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dnp3 gate_n3 drive_n3 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_dpn3 gate_p3 drive_p3 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dpp3 gate_p3 drive_p3 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_swn3 vdac_n gate_n3 tail3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; scaled with the bit current
xm_swp3 vdac_p gate_p3 tail3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xm_src3 tail3 vcs vss vss sg13_lv_nmos w=6.4u l=2u ng=8 ad=1.216p as=1.456p pd=9.44u ps=11.64u ; 8 unit fingers

* bit 2
xm_inn2 codeb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_inp2 codeb2 code2 vdd vdd sg13_lv_pmos w=0.324u l=0.13u ng=1 ad=0.1102p as=0.1102p pd=1.328u ps=1.328u
xm_tgn2 coded2 vdd code2 vss sg13_lv_nmos w=0.15u l=0.205u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_tgp2 coded2 vss code2 vdd sg13_lv_pmos w=0.282u l=0.205u ng=1 ad=0.09588p as=0.09588p pd=1.244u ps=1.244u
xm_mpn2 drive_p2 codeb2 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mpp2 drive_p2 codeb2 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_mnn2 drive_n2 coded2 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mnp2 drive_n2 coded2 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_dnn2 gate_n2 drive_n2 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dnp2 gate_n2 drive_n2 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_dpn2 gate_p2 drive_p2 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dpp2 gate_p2 drive_p2 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_swn2 vdac_n gate_n2 tail2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u ; scaled with the bit current
xm_swp2 vdac_p gate_p2 tail2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm_src2 tail2 vcs vss vss sg13_lv_nmos w=3.2u l=2u ng=4 ad=0.608p as=0.848p pd=4.72u ps=6.92u ; 4 unit fingers

* bit 1
xm_inn1 codeb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_inp1 codeb1 code1 vdd vdd sg13_lv_pmos w=0.324u l=0.13u ng=1 ad=0.1102p as=0.1102p pd=1.328u ps=1.328u
xm_tgn1 coded1 vdd code1 vss sg13_lv_nmos w=0.15u l=0.205u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_tgp1 coded1 vss code1 vdd sg13_lv_pmos w=0.282u l=0.205u ng=1 ad=0.09588p as=0.09588p pd=1.244u ps=1.244u
xm_mpn1 drive_p1 codeb1 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mpp1 drive_p1 codeb1 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_mnn1 drive_n1 coded1 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mnp1 drive_n1 coded1 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_dnn1 gate_n1 drive_n1 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dnp1 gate_n1 drive_n1 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_dpn1 gate_p1 drive_p1 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dpp1 gate_p1 drive_p1 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_swn1 vdac_n gate_n1 tail1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xm_swp1 vdac_p gate_p1 tail1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_src1 tail1 vcs vss vss sg13_lv_nmos w=1.6u l=2u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u ; 2 unit fingers

* bit 0
xm_inn0 codeb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; unit driver, widths timed on the glitch at the three corners
xm_inp0 codeb0 code0 vdd vdd sg13_lv_pmos w=0.324u l=0.13u ng=1 ad=0.1102p as=0.1102p pd=1.328u ps=1.328u
xm_tgn0 coded0 vdd code0 vss sg13_lv_nmos w=0.15u l=0.205u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_tgp0 coded0 vss code0 vdd sg13_lv_pmos w=0.282u l=0.205u ng=1 ad=0.09588p as=0.09588p pd=1.244u ps=1.244u
xm_mpn0 drive_p0 codeb0 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mpp0 drive_p0 codeb0 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_mnn0 drive_n0 coded0 vss vss sg13_lv_nmos w=0.159u l=0.13u ng=1 ad=0.05406p as=0.05406p pd=0.998u ps=0.998u
xm_mnp0 drive_n0 coded0 vdd vdd sg13_lv_pmos w=0.477u l=0.13u ng=1 ad=0.1622p as=0.1622p pd=1.634u ps=1.634u
xm_dnn0 gate_n0 drive_n0 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dnp0 gate_n0 drive_n0 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_dpn0 gate_p0 drive_p0 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xm_dpp0 gate_p0 drive_p0 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.1734p as=0.1734p pd=1.7u ps=1.7u
xm_swn0 vdac_n gate_n0 tail0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xm_swp0 vdac_p gate_p0 tail0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_src0 tail0 vcs vss vss sg13_lv_nmos w=0.8u l=2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; 1 unit finger

.ends current_dac
