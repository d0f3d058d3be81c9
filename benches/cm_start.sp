ota1 and ota2 integrators from power-up

* vdda ramps from 0 in 1 us with the phases clocked from the start, and every node
* starts at 0 V (uic). The reset switches across ci1 and ci2 are closed for the
* first 8 clocks. The output common mode of both amplifiers is written out and
* judged over the clock that ends 16 clocks after the supply is up.

.option method=gear reltol=1e-4 abstol=1e-11
.param vocm=0.6 vcmi=0.3 vlevel=0.5

vdda vdda 0 pwl(0 0 1u {vdd})
vssa vssa 0 0
vvocm vocm 0 {vocm}
vvcmi vcmi 0 {vcmi}
vlevel level 0 {vlevel}

* phases, 2 MHz, and reset
vp1 p1 0 pulse({vdd} 0 246.7n 0.3n 0.3n 250.6n 500n)
vp1b p1b 0 pulse(0 {vdd} 246.7n 0.3n 0.3n 250.6n 500n)
vp2 p2 0 pulse(0 {vdd} 250.3n 0.3n 0.3n 243.7n 500n)
vp2b p2b 0 pulse({vdd} 0 250.3n 0.3n 0.3n 243.7n 500n)
vrst rst 0 pwl(0 {vdd} 3.9985u {vdd} 3.9988u 0)
vrstb rstb 0 pwl(0 0 3.9985u 0 3.9988u {vdd})

* transmission gate as in the modulator, held side first
.subckt cm_switch held other on onb vdda vssa
xn held on other vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xp held onb other vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xnd held onb held vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpd held on held vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends cm_switch

* bias from the bench current
iref vdda ref 5u
xbias ref ib1 ib2 vdda vssa bias

* first integrator
xota1 g1p g1n o1p o1n vocm p1 p1b p2 p2b ib1 vdda vssa ota1
ci1p o1p g1n 1.6p
ci1n o1n g1p 1.6p
xrst1p g1n o1p rst rstb vdda vssa cm_switch
xrst1n g1p o1n rst rstb vdda vssa cm_switch
c11p level t1p 0.9p
c11n level t1n 0.9p
xs11ap t1p vcmi p1 p1b vdda vssa cm_switch
xs11an t1n vcmi p1 p1b vdda vssa cm_switch
xs11bp t1p g1p p2 p2b vdda vssa cm_switch
xs11bn t1n g1n p2 p2b vdda vssa cm_switch
cw1p o1p 0 20f
cw1n o1n 0 20f

* second integrator, with the loop comparator input and wire on each output
xota2 g2p g2n o2p o2n vocm p1 p1b p2 p2b ib2 vdda vssa ota2
ci2p o2p g2n 200f
ci2n o2n g2p 200f
xrst2p g2n o2p rst rstb vdda vssa cm_switch
xrst2n g2p o2n rst rstb vdda vssa cm_switch
c2p level t2p 112.5f
c2n level t2n 112.5f
xs2ap t2p vcmi p1 p1b vdda vssa cm_switch
xs2an t2n vcmi p1 p1b vdda vssa cm_switch
xs2bp t2p g2p p2 p2b vdda vssa cm_switch
xs2bn t2n g2n p2 p2b vdda vssa cm_switch
cw2p o2p 0 30f
cw2n o2n 0 30f

.control
save o1p o1n o2p o2n vocm
tran 2n 9.2u 0 5n uic
set wr_singlescale
set wr_vecnames
let cm1 = (v(o1p) + v(o1n))/2 - v(vocm)
let cm2 = (v(o2p) + v(o2n))/2 - v(vocm)
wrdata cm_start.dat cm1 cm2
.endc

.end
