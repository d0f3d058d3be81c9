ota1 open-loop response at three input common modes

* the cmfb node has no dc path of its own. Its capacitor voltage is taken from a
* clocked transient and then held for the ac operating point by a source through
* a 1 MH inductor (hold), which is open for the signal and draws under a pA in the
* transient. The hold follows the output common mode, so the common-mode loop stays
* closed at dc and the outputs sit where the transient left them.

* a dc sweep of the differential input (vdiff) with the same holds gives the
* transfer curve, from which the incremental gain is read at +-215 mV of
* differential output, the first integrator's swing.

.option method=gear reltol=1e-4 abstol=1e-11
.param vocm=0.6 vcmi=0.3 dcm=0.075

vdda vdda 0 {vdd}
vssa vssa 0 0
vvocm vocm 0 {vocm}
vdiff diff 0 0

* phases, 2 MHz, p1 high at dc
vp1 p1 0 pulse({vdd} 0 246.7n 0.3n 0.3n 250.6n 500n)
vp1b p1b 0 pulse(0 {vdd} 246.7n 0.3n 0.3n 250.6n 500n)
vp2 p2 0 pulse(0 {vdd} 250.3n 0.3n 0.3n 243.7n 500n)
vp2b p2b 0 pulse({vdd} 0 250.3n 0.3n 0.3n 243.7n 500n)

* input common mode lo
ireflo vdda reflo 5u
xbiaslo reflo iblo ib2lo vdda vssa bias
vib2lo vdda ib2lo 0
einplo dinplo 0 diff 0 0.5
einnlo dinnlo 0 diff 0 -0.5
vinplo inplo dinplo dc {vcmi-dcm} ac 0.5
vinnlo innlo dinnlo dc {vcmi-dcm} ac 0.5 180
xdutlo inplo innlo outplo outnlo vocm p1 p1b p2 p2b iblo vdda vssa ota1
cloadplo outplo 0 400f
cloadnlo outnlo 0 400f
bsenselo senselo 0 v = (v(outplo) + v(outnlo))/2 - v(vocm) + v(xdutlo.vbnr)
vholdlo senselo heldlo 0
lholdlo heldlo xdutlo.cmc 1meg

* input common mode mid
irefmid vdda refmid 5u
xbiasmid refmid ibmid ib2mid vdda vssa bias
vib2mid vdda ib2mid 0
einpmid dinpmid 0 diff 0 0.5
einnmid dinnmid 0 diff 0 -0.5
vinpmid inpmid dinpmid dc {vcmi} ac 0.5
vinnmid innmid dinnmid dc {vcmi} ac 0.5 180
xdutmid inpmid innmid outpmid outnmid vocm p1 p1b p2 p2b ibmid vdda vssa ota1
cloadpmid outpmid 0 400f
cloadnmid outnmid 0 400f
bsensemid sensemid 0 v = (v(outpmid) + v(outnmid))/2 - v(vocm) + v(xdutmid.vbnr)
vholdmid sensemid heldmid 0
lholdmid heldmid xdutmid.cmc 1meg

* input common mode hi
irefhi vdda refhi 5u
xbiashi refhi ibhi ib2hi vdda vssa bias
vib2hi vdda ib2hi 0
einphi dinphi 0 diff 0 0.5
einnhi dinnhi 0 diff 0 -0.5
vinphi inphi dinphi dc {vcmi+dcm} ac 0.5
vinnhi innhi dinnhi dc {vcmi+dcm} ac 0.5 180
xduthi inphi innhi outphi outnhi vocm p1 p1b p2 p2b ibhi vdda vssa ota1
cloadphi outphi 0 400f
cloadnhi outnhi 0 400f
bsensehi sensehi 0 v = (v(outphi) + v(outnhi))/2 - v(vocm) + v(xduthi.vbnr)
vholdhi sensehi heldhi 0
lholdhi heldhi xduthi.cmc 1meg

.control
save outplo outnlo outpmid outnmid outphi outnhi xdutlo.cmc xdutmid.cmc xduthi.cmc senselo sensemid sensehi
tran 1n 10u 0 2n

* hold correction, averaged over the last clock
let dlo = v(senselo) - v(xdutlo.cmc)
let dmid = v(sensemid) - v(xdutmid.cmc)
let dhi = v(sensehi) - v(xduthi.cmc)
meas tran holdlo avg dlo from=9.5u to=10u
meas tran holdmid avg dmid from=9.5u to=10u
meas tran holdhi avg dhi from=9.5u to=10u
alter vholdlo dc = holdlo
alter vholdmid dc = holdmid
alter vholdhi dc = holdhi

set wr_singlescale
set wr_vecnames

* transfer curve
dc vdiff -0.6m 0.6m 0.4u
let lo = v(outplo) - v(outnlo)
let mid = v(outpmid) - v(outnmid)
let hi = v(outphi) - v(outnhi)
wrdata ota1_dc.dat lo mid hi

ac dec 40 10 10g
let lo = v(outplo) - v(outnlo)
let mid = v(outpmid) - v(outnmid)
let hi = v(outphi) - v(outnhi)
wrdata ota1_ac.dat lo mid hi
.endc

.end
