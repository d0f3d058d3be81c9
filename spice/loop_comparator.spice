* loop_comparator: strongarm latch and sr latch, v high when inp is above inn

.subckt loop_comparator inp inn clk en vset v vdda vssa

* own clock, p1 late by 1.5 ns at the rise and 3 ns at the fall (tt), so that the
* decision and the reset share no time step with the integrators' switches; half
* the phases' delay capacitance keeps the reset before p2e rises at every corner
xmd0 ckm clk vssa vssa sg13_lv_nmos w=0.3u l=2u
xmd1 ckm clk vdda vdda sg13_lv_pmos w=0.6u l=2u
xcd ckm vssa cap_cmim w=4.1u l=4.1u
* ck1 drives the clock gate's transmission gate into the tail
xmg1 ck1 ckm vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmg2 ck1 ckm vdda vdda sg13_lv_pmos w=1u l=0.13u
xmg3 clkb ck1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmg4 clkb ck1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* en latched while ck1 is high, so an en edge that meets a late falling clock
* cannot pass a runt clock; transmission gates, so that no node floats
xml1 enx en vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xml2 enx en vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xml3 enx clkb enb vssa sg13_lv_nmos w=0.3u l=0.13u
xml4 enx ck1 enb vdda sg13_lv_pmos w=0.6u l=0.13u
xml5 enl enb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xml6 enl enb vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* keeper while ck1 is high, weak
xmk1 kx enl vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xmk2 kx enl vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmk3 kx ck1 enb vssa sg13_lv_nmos w=0.15u l=0.13u
xmk4 kx clkb enb vdda sg13_lv_pmos w=0.3u l=0.13u

* clock gate, ck1 passed while en is latched high
xmg5 ck1 enl ck vssa sg13_lv_nmos w=1u l=0.13u
xmg6 ck1 enb ck vdda sg13_lv_pmos w=2u l=0.13u
xmg7 ck enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* tail and input pair, 2u x 0.5u for about 6 mV sigma
xmtail tail ck vssa vssa sg13_lv_nmos w=2u l=0.13u
xmin1 dp inp tail vssa sg13_lv_nmos w=2u l=0.5u
xmin2 dq inn tail vssa sg13_lv_nmos w=2u l=0.5u

* cross-coupled latch
xmln1 outn outp dp vssa sg13_lv_nmos w=0.5u l=0.2u
xmln2 outp outn dq vssa sg13_lv_nmos w=0.5u l=0.2u
xmlp1 outn outp vdda vdda sg13_lv_pmos w=0.5u l=0.2u
xmlp2 outp outn vdda vdda sg13_lv_pmos w=0.5u l=0.2u

* latch loads, so that a decision spans several time steps of the converter deck;
* 2 ns of regeneration at tt where the loop gives it 230 ns
xcop outp vssa cap_cmim w=6u l=6u
xcon outn vssa cap_cmim w=6u l=6u

* reset to vdda while ck is low
xmrp1 dp ck vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmrp2 dq ck vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmrp3 outn ck vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmrp4 outp ck vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* output inverters keep the sr latch state off outp and outn to avoid hysteresis
xmip1 ip outp vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmip2 ip outp vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmin3 in outn vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmin4 in outn vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* sr latch of cross-coupled inverters and nmos pull-downs, with no stacked device
* that could float while the comparator resets; each pull-down overrides its pmos
* about eightfold, and vset clears vqb and so holds vq high
xmqp vq vqb vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmqn vq vqb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmbp vqb vq vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmbn vqb vq vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmsp vq ip vssa vssa sg13_lv_nmos w=1u l=0.13u
xmsn vqb in vssa vssa sg13_lv_nmos w=1u l=0.13u
xmsv vqb vset vssa vssa sg13_lv_nmos w=1u l=0.13u

* output buffer
xmob1 vb vq vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmob2 vb vq vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmob3 v vb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmob4 v vb vdda vdda sg13_lv_pmos w=1u l=0.13u

.ends loop_comparator
