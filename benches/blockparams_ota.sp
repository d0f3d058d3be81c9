@ota@ loop in the integrating phase: offset, swing, loop gain and noise
.include @header@
.include @netlist@
.option @options@

* the loop is cut at the amplifier gates as in the ota2_ac bench, and a second
* amplifier with its outputs held stands in for the gate load. The cmfb node is
* held through 1 MH from a source that follows the output common mode, with no
* clocked transient first, so the common-mode loop sits at its ideal refresh point.

vdda vdda 0 {vdd}
vssa vssa 0 0
vvocm vocm 0 @vocm@
vvcmi vcmi 0 @vcmi@

* phases held in p2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* bias
iref vdda ref 5u
xbias ref ibload ibdut vdda vssa bias

* amplifier under test, gates driven
vcin cin 0 @vcmi@
vinp inp cin dc 0 ac 0.5
vinn inn cin dc 0 ac 0.5 180
xdut inp inn outp outn vocm p1 p1b p2 p2b ibdut vdda vssa @ota@

* integrator capacitors, summing-node capacitors and output loads
@load@
lretp retp vcmi 1g
lretn retn vcmi 1g

* gate load
xload retp retn loadp loadn vocm p1 p1b p2 p2b ibload vdda vssa @ota@
cloadp loadp 0 10p
cloadn loadn 0 10p

* cmfb holds
bsense sense 0 v = (v(outp) + v(outn))/2 - v(vocm) + v(xdut.vbnr)
lhold sense xdut.cmc 1meg
bsensel sensel 0 v = (v(loadp) + v(loadn))/2 - v(vocm) + v(xload.vbnr)
lholdl sensel xload.cmc 1meg

.control
set wr_singlescale
set wr_vecnames
let offset = 0
let low = 0
let high = 0

* offset, then the transfer around it
dc vinp -20m 20m 0.5m
let vod = v(outp) - v(outn)
meas dc offset when vod=0
let low = offset - @span@
let high = offset + @span@
dc vinp $&low $&high @step@
let vod = v(outp) - v(outn)
wrdata @name@_dc.dat vod
let input_offset = offset
print input_offset

* loop gain and noise with the offset nulled
alter vinp dc = offset
ac dec 40 100 10g
let open = v(outp) - v(outn)
let returned = v(retn) - v(retp)
wrdata @name@_ac.dat open returned
noise v(outp, outn) vinp dec 20 100 1g
setplot previous
wrdata @name@_noise.dat inoise_spectrum
.endc
.end
