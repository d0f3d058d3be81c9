* sar_core: coarse sar array, comparator and switch drivers

* bottom switch drivers of one unit
* the sequencer holds up and dn low while the array tracks, so only the vcm switch needs bs
.subckt sar_core_unit up dn bs refb low cm vdda vssa

* vref switch: up
xm1 refb up vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xm3 refb up vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* vssa switch: dn, buffered on vdda
xm5 dnb dn vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xm6 dnb dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xm7 low dnb vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xm9 low dnb vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* vcm switch: neither up nor dn nor bs
xm11 n3 bs vdda vdda sg13_lv_pmos w=1.8u l=0.13u
xm12 n4 up n3 vdda sg13_lv_pmos w=1.8u l=0.13u
xm13 cm dn n4 vdda sg13_lv_pmos w=1.8u l=0.13u
xm14 cm bs vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xm15 cm up vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xm16 cm dn vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends sar_core_unit

.subckt sar_core inp inn vref vcm clk track half sen
+ up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 cmp vdda vssa

* top-plate drive
xmt1 trackb track vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmt2 trackb track vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmt3 ts trackb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmt4 ts trackb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmt5 tsb ts vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmt6 tsb ts vdda vdda sg13_lv_pmos w=1u l=0.13u

* bottom-plate drive, delayed so that the top plates open first
* four long-channel inverters give about 1.4 ns at ff_cold
xmd1 d1 tsb vssa vssa sg13_lv_nmos w=0.3u l=1u
xmd2 d1 tsb vdda vdda sg13_lv_pmos w=0.6u l=1u
xmd3 d2 d1 vssa vssa sg13_lv_nmos w=0.3u l=1u
xmd4 d2 d1 vdda vdda sg13_lv_pmos w=0.6u l=1u
xmd5 d3 d2 vssa vssa sg13_lv_nmos w=0.3u l=1u
xmd6 d3 d2 vdda vdda sg13_lv_pmos w=0.6u l=1u
xmd7 d4 d3 vssa vssa sg13_lv_nmos w=0.3u l=1u
xmd8 d4 d3 vdda vdda sg13_lv_pmos w=0.6u l=1u
xmd9 bs d4 vssa vssa sg13_lv_nmos w=1u l=0.13u
xmd10 bs d4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmd11 bsb bs vssa vssa sg13_lv_nmos w=1u l=0.13u
xmd12 bsb bs vdda vdda sg13_lv_pmos w=2u l=0.13u

* half unit drive: half and not bs
xmh1 hb half vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmh2 hb bsb vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmh3 hb half nh vssa sg13_lv_nmos w=0.6u l=0.13u
xmh4 nh bsb vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xmh5 h hb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmh6 h hb vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* comparator clock: sen and not clk
xmc1 senb sen vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmc2 senb sen vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmc3 nc clk vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xmc4 ckc senb nc vdda sg13_lv_pmos w=1.2u l=0.13u
xmc5 ckc clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmc6 ckc senb vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* unit drivers
xd0 up0 dn0 bs refb0 low0 cm0 vdda vssa sar_core_unit
xd1 up1 dn1 bs refb1 low1 cm1 vdda vssa sar_core_unit
xd2 up2 dn2 bs refb2 low2 cm2 vdda vssa sar_core_unit
xd3 up3 dn3 bs refb3 low3 cm3 vdda vssa sar_core_unit
xd4 up4 dn4 bs refb4 low4 cm4 vdda vssa sar_core_unit
xd5 up5 dn5 bs refb5 low5 cm5 vdda vssa sar_core_unit
xd6 up6 dn6 bs refb6 low6 cm6 vdda vssa sar_core_unit
xd7 up7 dn7 bs refb7 low7 cm7 vdda vssa sar_core_unit

* array and comparator
xdac inp inn vref vcm vx vr ts tsb bs bsb h hb
+ refb0 refb1 refb2 refb3 refb4 refb5 refb6 refb7
+ low0 low1 low2 low3 low4 low5 low6 low7
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 vdda vssa sar_dac
xcmp vx vr ckc cmp vdda vssa sar_comparator

.ends sar_core
