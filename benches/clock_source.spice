* ------------------------------------------------------------------------------
* clock_source.spice   forwarded clock through 50 ohm per side
* ------------------------------------------------------------------------------
* Trapezoid of 50 ps 10-90 % (62.5 ps 0-100 %), 0.8 V common mode, 200 mV
* peak differential. The pulse width is counted between half-swing points.
* Before delay the input rests at its low differential level.

.subckt clock_source clk_p clk_n fin=2e9 duty=50 delay=0
.param period = {1/fin}
.param edge   = 62.5p
.param width  = {duty/100*period - edge}

vp src_p 0 pulse(0.7 0.9 {delay} {edge} {edge} {width} {period})
vn src_n 0 pulse(0.9 0.7 {delay} {edge} {edge} {width} {period})
rp src_p clk_p 50
rn src_n clk_n 50
.ends clock_source
