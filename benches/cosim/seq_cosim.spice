* seq_cosim: the sequencer (rtl/sequencer.sv) in d_cosim

* vvp is the compiled wrapper (make build/rtl/seq_cosim.vvp); ngspice lowercases it,
* so give a path without capitals, such as a copy in the run folder
.subckt seq_cosim clk rst_n cmp v track half sen up0 up1 up2 up3 up4 up5 up6 up7
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ lvlp0 lvlp1 lvlp2 lvlp3 lvlp4 lvlp5 lvlp6 lvlp7
+ lvln0 lvln1 lvln2 lvln3 lvln4 lvln5 lvln6 lvln7
+ frst smp len vset vdda vssa vvp="build/rtl/seq_cosim.vvp"

.model seq_logic d_cosim simulation="ivlng" sim_args=[ {vvp} ] delay=1e-10
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10

ain [%vd(clk vssa) %vd(rst_n vssa) %vd(cmp vssa) %vd(v vssa)] [d_clk d_rst_n d_cmp d_v] seq_in

alogic [d_clk d_rst_n d_cmp d_v]
+ [d_track d_half d_sen d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+ d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_lvlp7 d_lvlp6 d_lvlp5 d_lvlp4 d_lvlp3 d_lvlp2 d_lvlp1 d_lvlp0
+ d_lvln7 d_lvln6 d_lvln5 d_lvln4 d_lvln3 d_lvln2 d_lvln1 d_lvln0
+ d_frst d_smp d_len d_vset] seq_logic

aout [d_track d_half d_sen d_up0 d_up1 d_up2 d_up3 d_up4 d_up5 d_up6 d_up7
+ d_dn0 d_dn1 d_dn2 d_dn3 d_dn4 d_dn5 d_dn6 d_dn7
+ d_lvlp0 d_lvlp1 d_lvlp2 d_lvlp3 d_lvlp4 d_lvlp5 d_lvlp6 d_lvlp7
+ d_lvln0 d_lvln1 d_lvln2 d_lvln3 d_lvln4 d_lvln5 d_lvln6 d_lvln7
+ d_frst d_smp d_len d_vset]
+ [track half sen up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ lvlp0 lvlp1 lvlp2 lvlp3 lvlp4 lvlp5 lvlp6 lvlp7
+ lvln0 lvln1 lvln2 lvln3 lvln4 lvln5 lvln6 lvln7
+ frst smp len vset] seq_out

.ends seq_cosim
