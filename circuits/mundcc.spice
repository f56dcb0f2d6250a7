* ------------------------------------------------------------------------------
* mundcc.spice   duty-cycle corrector top cell
* ------------------------------------------------------------------------------
* The control logic is the compiled SystemVerilog in build/cosim, loaded by
* d_cosim. Run `make cosim` before simulating this cell.

.subckt mundcc vdd vss clk_in_p clk_in_n clk_out ibias rst_n
+ code_init0 code_init1 code_init2 code_init3 code_init4 code_init5 code_init6 code_init7
+ analog_only hold
+ code0 code1 code2 code3 code4 code5 code6 code7 frozen

* ==============================================================================
* Analog blocks
* ==============================================================================

xbias  ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

xamp   clk_in_p clk_in_n vctrl_p vctrl_n vdac_p vdac_n da_p da_n vb_da vdd vss duty_amp
xconv  da_p da_n clk_out vb_lc vdd vss level_converter

xpump  clk_out cp_en cp_boost dump ana_sel cap_p cap_n vctrl_p vctrl_n vcm_ref vb_cp vdd vss charge_pump
xcomp  cap_p cap_n strobe up vdd vss comparator

xdac   code0 code1 code2 code3 code4 code5 code6 code7 vdac_p vdac_n vb_dac vdd vss current_dac
xdiv   clk_in_p clk_in_n div_en div_clk vb_ps vdd vss prescaler

* ==============================================================================
* Control logic
* ==============================================================================
* Bit order of both vectors is most significant first, as d_cosim maps them.

aread  [hold analog_only code_init7 code_init6 code_init5 code_init4 code_init3 code_init2
+       code_init1 code_init0 up rst_n div_clk]
+      [d_hold d_analog_only d_init7 d_init6 d_init5 d_init4 d_init3 d_init2
+       d_init1 d_init0 d_up d_rst_n d_div_clk] logic_in

alogic [d_hold d_analog_only d_init7 d_init6 d_init5 d_init4 d_init3 d_init2
+       d_init1 d_init0 d_up d_rst_n d_div_clk]
+      [d_frozen d_div_en d_strobe d_ana_sel d_dump d_cp_boost d_cp_en
+       d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] control

adrive [d_frozen d_div_en d_strobe d_ana_sel d_dump d_cp_boost d_cp_en
+       d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+      [frozen div_en strobe ana_sel dump cp_boost cp_en
+       code7 code6 code5 code4 code3 code2 code1 code0] logic_out

.model control   d_cosim simulation="$ROOT/build/cosim/mundcc_control.so" delay=20p
.model logic_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p

* Output edges of a small standard-cell driver into its wire
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40p t_fall=40p

* ==============================================================================
* Estimated wire loads between blocks
* ==============================================================================
* da_p and da_n have none, because their wiring is drawn in the duty
* amplifier and the level converter and comes with their extracted layouts.
* The short link between the two cells, which have no top layout yet, is
* left out.

xw_in_p    clk_in_p  vss cparasitic c=8f
xw_in_n    clk_in_n  vss cparasitic c=8f
xw_out     clk_out   vss cparasitic c=6f
xw_ctrl_p  vctrl_p   vss cparasitic c=4f
xw_ctrl_n  vctrl_n   vss cparasitic c=4f
xw_dac_p   vdac_p    vss cparasitic c=4f
xw_dac_n   vdac_n    vss cparasitic c=4f
xw_cap_p   cap_p     vss cparasitic c=3f
xw_cap_n   cap_n     vss cparasitic c=3f
xw_cm      vcm_ref   vss cparasitic c=4f
xw_up      up        vss cparasitic c=3f
xw_div     div_clk   vss cparasitic c=3f
xw_en      cp_en     vss cparasitic c=3f
xw_boost   cp_boost  vss cparasitic c=3f
xw_dump    dump      vss cparasitic c=3f
xw_sel     ana_sel   vss cparasitic c=3f
xw_strobe  strobe    vss cparasitic c=3f
xw_diven   div_en    vss cparasitic c=3f
xw_code0   code0     vss cparasitic c=3f
xw_code1   code1     vss cparasitic c=3f
xw_code2   code2     vss cparasitic c=3f
xw_code3   code3     vss cparasitic c=3f
xw_code4   code4     vss cparasitic c=3f
xw_code5   code5     vss cparasitic c=3f
xw_code6   code6     vss cparasitic c=3f
xw_code7   code7     vss cparasitic c=3f

.ends mundcc
