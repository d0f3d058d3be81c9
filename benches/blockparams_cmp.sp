@title@: offset by bisection, and regeneration at the threshold
.include @header@
.include @netlist@
.option @options@

* supply and input common mode
vdda vdda 0 {vdd}
vcm cm 0 @common@

* a large decision of each sign, each followed by a trial (a, b) in the next clock,
* and trial c in place of the first decision in the final run only
vbig big 0 pwl(0 @big@ 100n @big@ 101n 0 200n 0 201n -@big@ 300n -@big@ 301n 0)
vwina wina 0 pwl(0 0 100n 0 101n 1 200n 1 201n 0)
vwinb winb 0 pwl(0 0 300n 0 301n 1)
vwinc winc 0 pwl(0 1 100n 1 101n 0)
vtrya trya 0 0
vtryb tryb 0 0
vtryc tryc 0 0
bdiff diff 0 v = v(big) + v(trya)*v(wina) + v(tryb)*v(winb) + v(tryc)*v(winc)
bpos possrc 0 v = v(cm) + v(diff)/2
bneg negsrc 0 v = v(cm) - v(diff)/2
rpos possrc pos @source@
rneg negsrc neg @source@
@input_load@

* clock high from 50 ns for 49.5 ns in every 100 ns
.param clock_delay=49.5n
vclk clk 0 pulse(0 {vdd} {clock_delay} 0.5n 0.5n 49n 100n)

* comparator under test, its output read against half the supply
@dut@
cload out 0 5f
bdecision decision 0 v = v(out) - v(vdda)/2

.control
let lowa = -@range@
let higha = @range@
let lowb = -@range@
let highb = @range@
let outa = 0
let outb = 0

* trials a follow a high decision, trials b a low one
repeat @steps@
  let trial_a = (lowa + higha) / 2
  let trial_b = (lowb + highb) / 2
  alter vtrya dc = trial_a
  alter vtryb dc = trial_b
  tran 0.5n 400n 0 5n
  meas tran outa find v(decision) at=195n
  meas tran outb find v(decision) at=395n
  if outa gt 0
    let higha = trial_a
  else
    let lowa = trial_a
  end
  if outb gt 0
    let highb = trial_b
  else
    let lowb = trial_b
  end
end
let after_high = (lowa + higha) / 2
let after_low = (lowb + highb) / 2
print after_high
print after_low

* one decision at the threshold on a fine time step, clocked early to keep the run short
let trial_c = (after_high + after_low) / 2 - @big@
alterparam clock_delay = 4.5n
reset
alter vtryc dc = trial_c
tran 0.01n 12n 0 @regen_step@
set wr_singlescale
set wr_vecnames
wrdata @name@_regen.dat v(xdut.ck) v(xdut.outp) v(xdut.outn)
.endc
.end
