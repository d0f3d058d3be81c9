loop_comparator: decisions on +-5 mV, the gated clock and the vset override

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}

* second integrator outputs at 0.6 V common mode
vinp inp_src 0 pwl(0 0.5975 1300n 0.5975 1310n 0.6025 1800n 0.6025 1810n 0.5975)
vinn inn_src 0 pwl(0 0.6025 1300n 0.6025 1310n 0.5975 1800n 0.5975 1810n 0.6025)
rinp inp_src inp 2k
rinn inn_src inn 2k

* clock rises at 500 ns and every 500 ns after
vclk clk 0 pulse(0 {vdd} 499.5n 1n 1n 249n 500n)

* en rises and falls while clk is high, as len does against a late p1;
* neither edge may clock the latch
ven en 0 pwl(0 0 740n 0 741n {vdd} 2240n {vdd} 2241n 0)
vvset vset 0 pwl(0 {vdd} 300n {vdd} 301n 0 2350n 0 2351n {vdd} 2600n {vdd} 2601n 0)

xdut inp inn clk en vset v vdda 0 loop_comparator
* sequencer input and route
cload v 0 5f

.control
tran 0.05n 3u 0 5n
let level = v(vdda)[0] / 2
let clkc = v(clk) - level
let vc = v(v) - level
meas tran v_gate find vc at=990n
meas tran fall1 trig clkc val=0 rise=2 targ vc val=0 fall=1
meas tran rise2 trig clkc val=0 rise=3 targ vc val=0 rise=1
meas tran fall3 trig clkc val=0 rise=4 targ vc val=0 fall=2
meas tran vset_rise when vc=0 rise=2
meas tran v_low find vc at=2300n
meas tran v_set find vc at=2400n
meas tran v_held find vc at=2950n
let decide = max(max(fall1, rise2), fall3) * 1e9
let errors = (v_gate lt 0) + (v_low gt 0) + (v_set lt 0) + (v_held lt 0) + (vset_rise lt 2350n) + (vset_rise gt 2370n)
echo "decide_ns = $&decide"
echo "errors = $&errors"
.endc
.end
