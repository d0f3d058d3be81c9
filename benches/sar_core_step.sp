sar_core_step: last coarse level at -VREF/2 and the mean unit step

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}

* vref through its pin and route, with on-chip decoupling
vrefs vref_src 0 {vref}
rref vref_src vref 100
xcref vref 0 cap_cmim w=36u l=36u

* vcm as the resistor string gives it
vcms vcm_src 0 {vref/2}
rcm vcm_src vcm 10k
xcdecouple vcm 0 cap_cmim w=45u l=45u

* -VREF/2 differential, through 20 kOhm on each pin
vinp inp_src 0 {vref/4}
vinn inn_src 0 {3*vref/4}
rinp inp_src inp 20k
rinn inn_src inn 20k

* track ends at 200 ns and the half unit moves; all eight units step down at 400 ns
vtrack track 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vhalf half 0 pwl(0 0 200n 0 200.2n {vdd})
vdown down 0 pwl(0 0 400n 0 400.2n {vdd})

xdut inp inn vref vcm 0 track half 0 0 0 0 0 0 0 0 0
+ down down down down down down down down cmp vdda 0 sar_core
* sequencer input and route
cload cmp 0 5f

.save v(xdut.vx) v(xdut.vr)
.control
tran 0.1n 600n 0 2n
meas tran vx_sampled find v(xdut.vx) at=390n
meas tran vr_sampled find v(xdut.vr) at=390n
meas tran vx_stepped find v(xdut.vx) at=590n
meas tran vr_stepped find v(xdut.vr) at=590n
let sampled = vx_sampled - vr_sampled
let stepped = vx_stepped - vr_stepped
* eight steps down leave half a step; the error is referred to the input, where a step is VREF/16
let step = (sampled - stepped) / 8
let unit_step = step * 1000
let end_error = (stepped / step - 0.5) * 62.5
echo "unit_step_mv = $&unit_step"
echo "end_error_mv = $&end_error"
.endc
.end
