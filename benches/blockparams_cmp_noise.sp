@title@: input-referred noise at the start of evaluation
.include @header@
.include @netlist@

* the latch is frozen where the input pair starts to integrate: tail on, the pair's
* drains at half the supply and the latch outputs at the supply. The drain currents
* are read through noiseless transresistances.

* supply, clock held high, inputs at the common mode
vdda vdda 0 {vdd}
vclk clk 0 {vdd}
vpos pos 0 dc @common@ ac 1
vneg neg 0 @common@

* comparator with its inner nodes held
@dut@
vdp xdut.dp 0 {vdd/2}
vdq xdut.dq 0 {vdd/2}
voutp xdut.outp 0 {vdd}
voutn xdut.outn 0 {vdd}
hdp sensep 0 vdp 1k
hdq senseq 0 vdq 1k

.control
noise v(sensep, senseq) vpos dec 10 1k 10g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata @name@_noise.dat inoise_spectrum
.endc
.end
