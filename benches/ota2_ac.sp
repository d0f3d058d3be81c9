ota2 loop gain as the second integrator in its integrating phase

* the loop is cut at the amplifier gates, which the test source drives; the
* returned nodes carry the integrator's own capacitors, and a second ota2 (load)
* stands in for the gate capacitance that the cut removes. The cmfb node is held
* for the ac operating point as in the ota1 bench: a clocked transient first, then
* its capacitor voltage through a 1 MH inductor that is open for the signal. The
* returned nodes sit at vcmi through 1 GH, which resonates with their capacitors
* near 9 Hz, so the sweep starts at 100 Hz.

* trap: gear stopped with a timestep too small on the falling p1 edge at ss
* with bcs passives (2 ns step limit) and at ss_cold (1 ns); trap gave the same
* cmfb hold to 0.03 mV where both ran
.option method=trap reltol=1e-4 abstol=1e-11
.param vocm=0.6 vcmi=0.3

vdda vdda 0 {vdd}
vssa vssa 0 0
vvocm vocm 0 {vocm}
vvcmi vcmi 0 {vcmi}

* phases, 2 MHz, p1 high at dc; 0.3 ns edges stopped the ff_cold run with a
* timestep too small on a p1 edge
vp1 p1 0 pulse({vdd} 0 246.7n 0.5n 0.5n 250.4n 500n)
vp1b p1b 0 pulse(0 {vdd} 246.7n 0.5n 0.5n 250.4n 500n)
vp2 p2 0 pulse(0 {vdd} 250.3n 0.5n 0.5n 243.5n 500n)
vp2b p2b 0 pulse({vdd} 0 250.3n 0.5n 0.5n 243.5n 500n)

* bias
iref vdda ref 5u
xbias ref ibload ibdut vdda vssa bias

* amplifier under test, gates driven
vinp inp 0 dc {vcmi} ac 0.5
vinn inn 0 dc {vcmi} ac 0.5 180
xdut inp inn outp outn vocm p1 p1b p2 p2b ibdut vdda vssa ota2

* integrator capacitors, comparator input and wire on each output
ci2p outp retn 200f
ci2n outn retp 200f
c21p retp 0 105f
c21n retn 0 105f
c22p retp 0 12.5f
c22n retn 0 12.5f
ccmpp outp 0 10f
ccmpn outn 0 10f
cwirep outp 0 20f
cwiren outn 0 20f
lretp retp vcmi 1g
lretn retn vcmi 1g

* gate load on the returned nodes; its outputs are held still by 10 pF so that its
* open-loop gain adds no Miller capacitance that the closed integrator would not have
xload retp retn loadp loadn vocm p1 p1b p2 p2b ibload vdda vssa ota2
cloadp loadp 0 10p
cloadn loadn 0 10p

* cmfb holds
bsense sense 0 v = (v(outp) + v(outn))/2 - v(vocm) + v(xdut.vbnr)
vhold sense held 0
lhold held xdut.cmc 1meg
bsensel sensel 0 v = (v(loadp) + v(loadn))/2 - v(vocm) + v(xload.vbnr)
vholdl sensel heldl 0
lholdl heldl xload.cmc 1meg

.control
save outp outn retp retn loadp loadn xdut.cmc xload.cmc sense sensel
tran 1n 10u 0 2n

* hold correction, averaged over the last clock
let ddut = v(sense) - v(xdut.cmc)
let dload = v(sensel) - v(xload.cmc)
meas tran hold_dut avg ddut from=9.5u to=10u
meas tran hold_load avg dload from=9.5u to=10u
alter vhold dc = hold_dut
alter vholdl dc = hold_load

ac dec 40 100 10g
set wr_singlescale
set wr_vecnames
let open = v(outp) - v(outn)
let returned = v(retn) - v(retp)
wrdata ota2_ac.dat open returned
.endc

.end
