* second integrator amplifier: ota1 at a quarter of the widths and currents

.subckt ota2 inp inn outp outn vocm p1 p1b p2 p2b ibias vdda vssa

* bias from the 5 uA pin current, taken down to a quarter by the narrower mirrors
xpdiode ibias ibias vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=2
xpbn vbnp ibias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
xpbncas vbnr vbpc vbnp vdda sg13_lv_pmos w=1u l=1u ng=1 m=3
xpbc vbnc ibias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1

* sink replica, fed and stacked like one fold branch, so vbnr is the nominal sink gate voltage
xnbcas vbnr vbnc vbnx vssa sg13_lv_nmos w=2u l=1u ng=1 m=2
xnbscas vbnx vbsc vbny vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xnbsink vbny vbnr vssa vssa sg13_lv_nmos w=2u l=2u ng=1 m=2

* nmos cascode gate, a diode at the cascodes' current density over a long diode, whose voltage the fold node takes
xnbcg vbnc vbnc vbnd vssa sg13_lv_nmos w=2u l=1u ng=1 m=2
xnbcd vbnd vbnd vssa vssa sg13_lv_nmos w=0.875u l=4u ng=1 m=1

* sink cascode gate, a cascode-like diode over a triode device that sets the sink drain voltage
xpbsc vbsc ibias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
xnbsg vbsc vbsc vbsx vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xnbsb vbsx vbsc vssa vssa sg13_lv_nmos w=0.575u l=4u ng=1 m=1

* a cascode-like diode under a narrow triode device; the triode drop becomes the top sources' drain voltage
xnbpc vbpc vbnr vssa vssa sg13_lv_nmos w=2u l=2u ng=1 m=2
xpbpcd vbpc vbpc vbpt vdda sg13_lv_pmos w=1u l=1u ng=1 m=3
xpbpct vbpt vbpc vdda vdda sg13_lv_pmos w=0.5u l=1.6u ng=1 m=1

* tail and input pair
xptail tail ibias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=6
xinp foldn inp tail vdda sg13_lv_pmos w=10u l=1u ng=2 m=1
xinn foldp inn tail vdda sg13_lv_pmos w=10u l=1u ng=2 m=1

* fold sinks, gates driven by the cmfb, wide enough to stay in weak inversion at ss_hot so that
* the stack fits the output swing; the cascodes make up for the low output resistance of this process
xsinkp sinkp cmc vssa vssa sg13_lv_nmos w=2u l=2u ng=1 m=10
xsinkn sinkn cmc vssa vssa sg13_lv_nmos w=2u l=2u ng=1 m=10
xscasp foldp vbsc sinkp vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=5
xscasn foldn vbsc sinkn vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=5

* output branches
xncasp outp vbnc foldp vssa sg13_lv_nmos w=2u l=1u ng=1 m=4
xncasn outn vbnc foldn vssa sg13_lv_nmos w=2u l=1u ng=1 m=4
xpcasp outp vbpc topp vdda sg13_lv_pmos w=1u l=1u ng=1 m=6
xpcasn outn vbpc topn vdda sg13_lv_pmos w=1u l=1u ng=1 m=6
xptopp topp ibias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=2
xptopn topn ibias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=2

* cmfb sense capacitors
xccp outp cmc cap_cmim w=5.8u l=5.8u
xccn outn cmc cap_cmim w=5.8u l=5.8u

* cmfb refresh capacitors, charged to vocm - vbnr in p1 and put across the sense capacitors in p2
xcsp csp_out csp_ctl cap_cmim w=4.1u l=4.1u
xcsn csn_out csn_ctl cap_cmim w=4.1u l=4.1u

* refresh switches; each opens on its cmfb side first and on its output side
* after two slow inverter delays, so the output-side charge finds csp_ctl and
* csn_ctl already floating. The phases' own complements switch before p1 and
* p2 and are not used here.
xd1n p1late1 p1 vssa vssa sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
xd1p p1late1 p1 vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
xd2n p1late2 p1late1 vssa vssa sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
xd2p p1late2 p1late1 vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
xd3n p1late3 p1late2 vssa vssa sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
xd3p p1late3 p1late2 vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
xe1n p2late1 p2 vssa vssa sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
xe1p p2late1 p2 vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
xe2n p2late2 p2late1 vssa vssa sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
xe2p p2late2 p2late1 vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
xe3n p2late3 p2late2 vssa vssa sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
xe3p p2late3 p2late2 vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
xswp1 csp_out vocm p1late2 p1late3 vdda vssa ota2_gate
xswp2 csp_ctl vbnr p1 p1late1 vssa ota2_switch
xswp3 csp_out outp p2late2 p2late3 vdda vssa ota2_gate
xswp4 cmc csp_ctl p2 p2late1 vssa ota2_switch
xswn1 csn_out vocm p1late2 p1late3 vdda vssa ota2_gate
xswn2 csn_ctl vbnr p1 p1late1 vssa ota2_switch
xswn3 csn_out outn p2late2 p2late3 vdda vssa ota2_gate
xswn4 cmc csn_ctl p2 p2late1 vssa ota2_switch

* wire loads
cwoutp outp vssa 5f
cwoutn outn vssa 5f
cwcmc cmc vssa 2f
cwvbnr vbnr vssa 5f
cwvbnp vbnp vssa 5f
cwvbpc vbpc vssa 5f
cwvbpt vbpt vssa 5f
cwvbnc vbnc vssa 5f
cwvbnd vbnd vssa 1f
cwvbsc vbsc vssa 5f
cwvbsx vbsx vssa 1f

.ends ota2

* output-side transmission gate
.subckt ota2_gate a b on onb vdda vssa
xn a on b vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp a onb b vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends ota2_gate

* cmfb-side nmos switch, held node first; the half-size dummy takes the held side's half of the channel charge
.subckt ota2_switch held other on late vssa
xn held on other vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnd held late held vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends ota2_switch
