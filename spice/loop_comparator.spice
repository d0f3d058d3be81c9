* loop_comparator: strongarm latch and sr latch, v high when inp is above inn

.subckt loop_comparator inp inn clk en vset v vdda vssa

* clock inverter
xmg3 clkb clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmg4 clkb clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* en latched while clk is low, so an en edge that meets a late falling clk
* cannot pass a runt clock to the latch
xml1 la en vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xml2 enb clk la vdda sg13_lv_pmos w=0.6u l=0.13u
xml3 enb clkb lb vssa sg13_lv_nmos w=0.3u l=0.13u
xml4 lb en vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xml5 enl enb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xml6 enl enb vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* keeper while clk is high, weak
xmk1 ka enl vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmk2 enb clkb ka vdda sg13_lv_pmos w=0.3u l=0.13u
xmk3 enb clk kb vssa sg13_lv_nmos w=0.15u l=0.13u
xmk4 kb enl vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* clock gate: clk and latched en
xmg5 ng enb vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xmg6 ck clkb ng vdda sg13_lv_pmos w=1.2u l=0.13u
xmg7 ck enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmg8 ck clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* tail and input pair, 2u x 0.5u for about 6 mV sigma
xmtail tail ck vssa vssa sg13_lv_nmos w=2u l=0.13u
xmin1 dp inp tail vssa sg13_lv_nmos w=2u l=0.5u
xmin2 dq inn tail vssa sg13_lv_nmos w=2u l=0.5u

* cross-coupled latch
xmln1 outn outp dp vssa sg13_lv_nmos w=0.5u l=0.2u
xmln2 outp outn dq vssa sg13_lv_nmos w=0.5u l=0.2u
xmlp1 outn outp vdda vdda sg13_lv_pmos w=0.5u l=0.2u
xmlp2 outp outn vdda vdda sg13_lv_pmos w=0.5u l=0.2u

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

* sr latch of nor gates, vset clears vqb and so holds vq high
xmsa1 sa ip vdda vdda sg13_lv_pmos w=1u l=0.13u
xmsa2 vq vqb sa vdda sg13_lv_pmos w=1u l=0.13u
xmsa3 vq ip vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmsa4 vq vqb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmsb1 sb in vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xmsb2 sc vq sb vdda sg13_lv_pmos w=1.5u l=0.13u
xmsb3 vqb vset sc vdda sg13_lv_pmos w=1.5u l=0.13u
xmsb4 vqb in vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmsb5 vqb vq vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmsb6 vqb vset vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* output buffer
xmob1 vb vq vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmob2 vb vq vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmob3 v vb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmob4 v vb vdda vdda sg13_lv_pmos w=1u l=0.13u

.ends loop_comparator
