* sar_dac: eight units and a half unit on vx, with a replica of vx on vr

* one unit: 5u x 5u mim (38.3 fF) and its four bottom switches
.subckt sar_dac_unit top inp vref vcm bs bsb refb low cm vdda vssa
xc top bot cap_cmim w=5u l=5u
xmsn bot bs inp vssa sg13_lv_nmos w=1u l=0.13u
xmsp bot bsb inp vdda sg13_lv_pmos w=1u l=0.13u
* nmos alone to vcm, as bottom-plate injection does not reach vx
xmc bot cm vcm vssa sg13_lv_nmos w=1u l=0.13u
xmr bot refb vref vdda sg13_lv_pmos w=0.5u l=0.13u
xmg bot low vssa vssa sg13_lv_nmos w=0.5u l=0.13u
.ends sar_dac_unit

* top-plate switch onto a held node, with half-size dummies on the held side
* 1u short channel passes 0.5 V at ss_cold (about 70 kOhm) and leaks about 0.1 nA at ss_hot
.subckt sar_dac_top held inn ts tsb vdda vssa
xmn held ts inn vssa sg13_lv_nmos w=1u l=0.13u
xmp held tsb inn vdda sg13_lv_pmos w=1u l=0.13u
xmdn held tsb held vssa sg13_lv_nmos w=0.5u l=0.13u
xmdp held ts held vdda sg13_lv_pmos w=0.5u l=0.13u
.ends sar_dac_top

.subckt sar_dac inp inn vref vcm vx vr ts tsb bs bsb h hb
+ refb0 refb1 refb2 refb3 refb4 refb5 refb6 refb7
+ low0 low1 low2 low3 low4 low5 low6 low7
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 vdda vssa

* units
xu0 vx inp vref vcm bs bsb refb0 low0 cm0 vdda vssa sar_dac_unit
xu1 vx inp vref vcm bs bsb refb1 low1 cm1 vdda vssa sar_dac_unit
xu2 vx inp vref vcm bs bsb refb2 low2 cm2 vdda vssa sar_dac_unit
xu3 vx inp vref vcm bs bsb refb3 low3 cm3 vdda vssa sar_dac_unit
xu4 vx inp vref vcm bs bsb refb4 low4 cm4 vdda vssa sar_dac_unit
xu5 vx inp vref vcm bs bsb refb5 low5 cm5 vdda vssa sar_dac_unit
xu6 vx inp vref vcm bs bsb refb6 low6 cm6 vdda vssa sar_dac_unit
xu7 vx inp vref vcm bs bsb refb7 low7 cm7 vdda vssa sar_dac_unit

* half unit, bottom on inn until h rises
xch vx hbot cap_cmim w=3.52u l=3.52u
xmhn hbot hb inn vssa sg13_lv_nmos w=0.5u l=0.13u
xmhp hbot h inn vdda sg13_lv_pmos w=0.5u l=0.13u
xmhr hbot hb vref vdda sg13_lv_pmos w=0.5u l=0.13u

* replica of the array on vr, bottom from inn to vcm with the units
xcr0 vr rbot cap_cmim w=5u l=5u
xcr1 vr rbot cap_cmim w=5u l=5u
xcr2 vr rbot cap_cmim w=5u l=5u
xcr3 vr rbot cap_cmim w=5u l=5u
xcr4 vr rbot cap_cmim w=5u l=5u
xcr5 vr rbot cap_cmim w=5u l=5u
xcr6 vr rbot cap_cmim w=5u l=5u
xcr7 vr rbot cap_cmim w=5u l=5u
xcrh vr rbot cap_cmim w=3.52u l=3.52u
* the replica bottom carries the sum of the array's bottom switches, dummies included,
* so that comparator kickback sees the same fast impedance on vr as on vx
xmrsn rbot bs inn vssa sg13_lv_nmos w=8.5u l=0.13u
xmrsp rbot bsb inn vdda sg13_lv_pmos w=8.5u l=0.13u
xmrc rbot bsb vcm vssa sg13_lv_nmos w=8u l=0.13u
xmrdr rbot vdda vref vdda sg13_lv_pmos w=4.5u l=0.13u
xmrdl rbot vssa vssa vssa sg13_lv_nmos w=4u l=0.13u

* top plates
xtx vx inn ts tsb vdda vssa sar_dac_top
xtr vr inn ts tsb vdda vssa sar_dac_top

.ends sar_dac
