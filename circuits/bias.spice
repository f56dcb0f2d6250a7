* ------------------------------------------------------------------------------
* bias.spice   reference diode and filtered bias lines
* ------------------------------------------------------------------------------
.subckt bias ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss

* reference diode
xdiode ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 5 uA/um at L=1u, gm/ID about 9 at 50 uA

* bias line filters
* Each line gets its own RC so that a kick from one consumer's tail does not
* reach the others. 100 kohm and 2 pF put the corner at 0.8 MHz (200 ns).
xr_da  ibias vb_da  vss rppd w=0.5u l=192u ; 100 kohm, corner 0.8 MHz with 2 pF
xr_lc  ibias vb_lc  vss rppd w=0.5u l=192u ; 100 kohm, corner 0.8 MHz with 2 pF
xr_cp  ibias vb_cp  vss rppd w=0.5u l=192u ; 100 kohm, corner 0.8 MHz with 2 pF
xr_dac ibias vb_dac vss rppd w=0.5u l=192u ; 100 kohm, corner 0.8 MHz with 2 pF
xr_ps  ibias vb_ps  vss rppd w=0.5u l=192u ; 100 kohm, corner 0.8 MHz with 2 pF

xc_da  vb_da  vss cap_cmim w=36.5u l=36.5u ; 2.0 pF holds the line against tail gate kicks
xc_lc  vb_lc  vss cap_cmim w=36.5u l=36.5u ; 2.0 pF holds the line against tail gate kicks
xc_cp  vb_cp  vss cap_cmim w=36.5u l=36.5u ; 2.0 pF holds the line against tail gate kicks
xc_dac vb_dac vss cap_cmim w=36.5u l=36.5u ; 2.0 pF holds the line against tail gate kicks
xc_ps  vb_ps  vss cap_cmim w=36.5u l=36.5u ; 2.0 pF holds the line against tail gate kicks

xw ibias vss cparasitic c=10f

.ends bias
