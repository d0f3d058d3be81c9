vx capacitance of the coarse core during the search
.include @header@
.include @netlist@
@levels@
* the operating point found no solution at ss_cold without a path from every node;
* 1 TOhm is 1e-6 of the admittance that the probe reads
.option rshunt=1e12

* supply and references
vdda vdda 0 {vdd}
vrefs vref 0 {vref}
vvcm vcm 0 @vcm@

* search state with every unit on vcm, the half unit on vref and the comparator in reset
vinp inp 0 @vcm@
vinn inn 0 @vcm@
vclk clk 0 {vdd}
vtrack track 0 0
vhalf half 0 {vdd}
vsen sen 0 0
vup up 0 0
vdn dn 0 0
xcore inp inn vref vcm clk track half sen up up up up up up up up
+ dn dn dn dn dn dn dn dn cmp vdda 0 sar_core
@loads@

* vx driven, every bottom held at the level its switch gives it
vvx xcore.vx 0 dc @vcm@ ac 1
@bottoms@
.control
ac lin 1 @frequency@ @frequency@
let total = -imag(i(vvx)) / (2 * pi * @frequency@)
let array = (@array@) / (2 * pi * @frequency@)
print total array
.endc
.end
