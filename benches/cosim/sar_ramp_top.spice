* sar_ramp_top: search controls for the coarse ramp, from rtl/sar_search.sv in d_cosim

* vvp is the compiled wrapper (make build/rtl/sar_ramp_top.vvp); ngspice lowercases it,
* so give a path without capitals, such as a copy in the run folder. index selects the ramp's
* input and done rises after the last conversion.
.subckt sar_ramp_top cmp clk rst_n track half sen up0 up1 up2 up3 up4 up5 up6 up7
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 done index0 index1 index2 index3 index4 vdda vssa
+ vvp="build/rtl/sar_ramp_top.vvp"

.model sar_ramp_logic d_cosim simulation="ivlng" sim_args=[ {vvp} ] delay=1e-10
.model sar_ramp_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11
.model sar_ramp_out dac_bridge out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10

ain [%vd(cmp vssa) %vd(clk vssa) %vd(rst_n vssa)] [d_cmp d_clk d_rst_n] sar_ramp_in

alogic [d_cmp d_clk d_rst_n]
+ [d_track d_half d_sen d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+ d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_done d_index4 d_index3 d_index2 d_index1 d_index0]
+ sar_ramp_logic

aout [d_track d_half d_sen d_up0 d_up1 d_up2 d_up3 d_up4 d_up5 d_up6 d_up7
+ d_dn0 d_dn1 d_dn2 d_dn3 d_dn4 d_dn5 d_dn6 d_dn7 d_done d_index0 d_index1 d_index2 d_index3 d_index4]
+ [track half sen up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ done index0 index1 index2 index3 index4]
+ sar_ramp_out

.ends sar_ramp_top
