* first integrator amplifier: folded cascode, pmos input pair, switched-capacitor cmfb

.subckt ota1 inp inn outp outn vocm p1 p1b p2 p2b ibias vdda vssa

* bias from the 5 uA pin current
xpdiode ibias ibias vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=2
xpbn vbnp ibias vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=1
xpbncas vbnr vbpc vbnp vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
xpbc vbnc ibias vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=1

* sink replica, fed and stacked like one fold branch, so vbnr is the nominal sink gate voltage
xnbcas vbnr vbnc vbnx vssa sg13_lv_nmos w=8u l=1u ng=1 m=1
xnbscas vbnx vbsc vbny vssa sg13_lv_nmos w=8u l=0.5u ng=1 m=1
xnbsink vbny vbnr vssa vssa sg13_lv_nmos w=8u l=4u ng=1 m=1

* nmos cascode gate, a long diode under a cascode-like diode puts the fold node one sink gate voltage up
xnbcg vbnc vbnc vbnd vssa sg13_lv_nmos w=4u l=1u ng=1 m=1
xnbcd vbnd vbnd vssa vssa sg13_lv_nmos w=3u l=4u ng=1 m=1

* sink cascode gate, a cascode-like diode over a triode device that sets the sink drain voltage
xpbsc vbsc ibias vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=1
xnbsg vbsc vbsc vbsx vssa sg13_lv_nmos w=8u l=0.5u ng=1 m=1
xnbsb vbsx vbsc vssa vssa sg13_lv_nmos w=1.5u l=4u ng=1 m=1

* a cascode-like diode under a narrow triode device; the triode drop becomes the top sources' drain voltage
xnbpc vbpc vbnr vssa vssa sg13_lv_nmos w=8u l=4u ng=1 m=1
xpbpcd vbpc vbpc vbpt vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
xpbpct vbpt vbpc vdda vdda sg13_lv_pmos w=1u l=1.6u ng=1 m=1

* tail and input pair
xptail tail ibias vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=6
xinp foldn inp tail vdda sg13_lv_pmos w=40u l=1u ng=8 m=1
xinn foldp inn tail vdda sg13_lv_pmos w=40u l=1u ng=8 m=1

* fold sinks, gates driven by the cmfb; long channels keep their share of the offset small, and
* the cascodes on them make up for the low output resistance of long devices in this process
xsinkp sinkp cmc vssa vssa sg13_lv_nmos w=8u l=4u ng=1 m=5
xsinkn sinkn cmc vssa vssa sg13_lv_nmos w=8u l=4u ng=1 m=5
xscasp foldp vbsc sinkp vssa sg13_lv_nmos w=8u l=0.5u ng=1 m=5
xscasn foldn vbsc sinkn vssa sg13_lv_nmos w=8u l=0.5u ng=1 m=5

* output branches
xncasp outp vbnc foldp vssa sg13_lv_nmos w=8u l=1u ng=1 m=2
xncasn outn vbnc foldn vssa sg13_lv_nmos w=8u l=1u ng=1 m=2
xpcasp outp vbpc topp vdda sg13_lv_pmos w=4u l=1u ng=1 m=2
xpcasn outn vbpc topn vdda sg13_lv_pmos w=4u l=1u ng=1 m=2
xptopp topp ibias vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=2
xptopn topn ibias vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=2

* cmfb sense capacitors
xccp outp cmc cap_cmim w=8.2u l=8.2u
xccn outn cmc cap_cmim w=8.2u l=8.2u

* cmfb refresh capacitors, charged to vocm - vbnr in p1 and put across the sense capacitors in p2
xcsp csp_out csp_ctl cap_cmim w=5.8u l=5.8u
xcsn csn_out csn_ctl cap_cmim w=5.8u l=5.8u

* refresh switches, short-channel gates with half-size dummies on the held side
xswp1 csp_out vocm p1 p1b vdda vssa ota1_switch
xswp2 csp_ctl vbnr p1 p1b vdda vssa ota1_switch
xswp3 csp_out outp p2 p2b vdda vssa ota1_switch
xswp4 cmc csp_ctl p2 p2b vdda vssa ota1_switch
xswn1 csn_out vocm p1 p1b vdda vssa ota1_switch
xswn2 csn_ctl vbnr p1 p1b vdda vssa ota1_switch
xswn3 csn_out outn p2 p2b vdda vssa ota1_switch
xswn4 cmc csn_ctl p2 p2b vdda vssa ota1_switch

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

.ends ota1

* transmission gate, held node first; the dummy takes the held side's half of the channel charge
.subckt ota1_switch held other on onb vdda vssa
xn held on other vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp held onb other vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnd held onb held vssa sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
xpd held on held vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends ota1_switch
