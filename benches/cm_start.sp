integrator common mode from power-up, both modulator stages

* vdda ramps from 0 in 1 us with the clock running from the start, and every node
* starts at 0 V (uic). The stages are held in reset until 4 us, then sample an
* input at 0.45 V common mode with the levels of k = 1 and a fixed loop pattern.
* The output common mode of both amplifiers, against the vocm that refgen makes,
* is judged over the clock that ends 16 clocks after the supply is up.

.include spice/dsm_stage1.spice
.include spice/dsm_stage2.spice
* trtol at its default: with 10 the run stopped at ss_cold during the supply ramp,
* naming vref, once C21 was built from units
.option method=trap reltol=1e-3 rshunt=1e12
.param vin=0.03225 vcm_in=0.45

* supplies, reference and bias; the reference comes up with the supply, because
* a full vref on the level switches of an unpowered stage stops the run at ss_cold
* with a timestep too small
vdda vdda 0 pwl(0 0 1u {vdd})
vssa vssa 0 0
vrefs vref_src 0 pwl(0 0 1u {vref})
rref vref_src vref 10
ibias vdda ibias 5u

* logic high of the sequencer, which comes up with the supply
vhigh high 0 pwl(0 0 1u {vdd})

* clock with real edges, 2 MHz
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clk_src clk 100

* reset and sampling enable change 0.5 ns after the rising edge at 4 us
vrst rst 0 pwl(0 0 1u {vdd} 4.0005u {vdd} 4.0015u 0)
vsmp smp 0 pwl(0 0 4.0005u 0 4.0015u {vdd})

* loop bit, three ones in eight clocks, changing 20 ns into each p1
vloop v 0 pwl(0 0 4.02u 0 4.021u {vdd} 4.52u {vdd} 4.521u 0 5.52u 0 5.521u {vdd}
+ 6.02u {vdd} 6.021u 0 6.52u 0 6.521u {vdd} 7.02u {vdd} 7.021u 0
+ 8.02u 0 8.021u {vdd} 8.52u {vdd} 8.521u 0 9.52u 0)

* input through the divider's source impedance
vinp inp_src 0 {vcm_in + vin/2}
vinn inn_src 0 {vcm_in - vin/2}
rinp inp_src inp 20k
rinn inn_src inn 20k

* references, bias and phases
xref vref vcm vcmi vocm vssa refgen
xbias ibias iota1 iota2 vdda vssa bias
xph clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vssa phases

* levels of k = 1: lvlp 0x57, lvln 0x55
xs1 inp inn vref vcmi vocm iota1 p1 p1b p2 p2b p1e p1eb p2e p2eb rst smp
+ high high high vssa high vssa high vssa high vssa high vssa high vssa high vssa
+ v x1p x1n vdda vssa dsm_stage1
xs2 x1p x1n vref vcmi vocm iota2 p1 p1b p2 p2b p1e p1eb p2e p2eb rst v x2p x2n vdda vssa dsm_stage2

* loop comparator input and wires between the stages
cwx1p x1p vssa 20f
cwx1n x1n vssa 20f
cwx2p x2p vssa 10f
cwx2n x2n vssa 10f
ccmpp x2p vssa 10f
ccmpn x2n vssa 10f

.control
save x1p x1n x2p x2n vocm
tran 25n 9.2u 0 25n uic
set wr_singlescale
set wr_vecnames
let cm1 = (v(x1p) + v(x1n))/2 - v(vocm)
let cm2 = (v(x2p) + v(x2n))/2 - v(vocm)
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
wrdata cm_start.dat cm1 cm2 x1 x2
.endc

.end
