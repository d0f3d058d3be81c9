@ota@ slewing in the integrating phase
.include @header@
.include @netlist@
.option @options@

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
xbias ref ibdut ibspare vdda vssa bias
vspare vdda ibspare 0

* integrator closed on its own capacitors, with a trim source that nulls the offset
vtrim inpt retp dc 0
xdut inpt retn outp outn vocm p1 p1b p2 p2b ibdut vdda vssa @ota@
@load@

* the summing nodes and cmc get their operating point through 100 MOhm, which is open
* over the step; 1 GH and 1 MH inductors there stopped the transient on its first steps
rretp retp vcmi 100meg
rretn retn vcmi 100meg

* sampling bottoms stepped by @step@ V differential
vbotp botp 0 pwl(0 @vcm@ @start@ @vcm@ @end@ @bottom_high@)
vbotn botn 0 pwl(0 @vcm@ @start@ @vcm@ @end@ @bottom_low@)

* cmfb hold
bsense sense 0 v = (v(outp) + v(outn))/2 - v(vocm) + v(xdut.vbnr)
rhold sense xdut.cmc 100meg

.control
set wr_singlescale
set wr_vecnames
let trim = 0
dc vtrim -20m 20m 0.5m
let vod = v(outp) - v(outn)
meas dc trim when vod=0
alter vtrim dc = trim
tran 0.1n @stop@ 0 0.2n
let vod = v(outp) - v(outn)
wrdata @name@_step.dat vod
.endc
.end
