sar_core_step: vx step of one unit moved from vcm to vref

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

* no differential input, through 20 kOhm on each pin
vin in_src 0 {vref/2}
rinp in_src inp 20k
rinn in_src inn 20k

* track ends at 200 ns, unit 0 goes up at 400 ns
vtrack track 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vup0 up0 0 pwl(0 0 400n 0 400.2n {vdd})

xdut inp inn vref vcm 0 track 0 0 up0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 cmp vdda 0 sar_core
* sequencer input and route
cload cmp 0 5f

.save v(xdut.vx)
.control
tran 0.1n 600n 0 2n
meas tran vx_before find v(xdut.vx) at=390n
meas tran vx_after find v(xdut.vx) at=590n
let step = (vx_after - vx_before) * 1000
echo "unit_step_mv = $&step"
.endc
.end
