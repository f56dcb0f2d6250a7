* ------------------------------------------------------------------------------
* level_converter.spice   small-swing to CMOS clock converter and driver
* ------------------------------------------------------------------------------
.subckt level_converter da_p da_n clk_out bias vdd vss

* input amplifier
xm_in_p mirror da_p tail vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; 10 uA/um, gm/ID 12
xm_in_n amp_out da_n tail vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; 10 uA/um, gm/ID 12
xm_tail tail bias vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u ; 200 uA
xm_load_d mirror mirror vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; 10 uA/um, gm/ID 10
xm_load_o amp_out mirror vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; matches the diode

* inverter chain and driver
xm_inv_n drive amp_out vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fanout 4 into the driver
xm_inv_p drive amp_out vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; fanout 4 into the driver
xm_drv_n clk_out drive vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; 50 fF edges below 60 ps
xm_drv_p clk_out drive vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; 50 fF edges below 60 ps

.ends level_converter
