* dsm_stage1: first integrator, C11 split units with coarse levels, C12 feedback, ota1
.subckt dsm_stage1 inp inn vref vcmi vocm ibias p1 p1b p2 p2b p1e p1eb p2e p2eb rst smp
+ lvlp0 lvlp1 lvlp2 lvlp3 lvlp4 lvlp5 lvlp6 lvlp7 lvln0 lvln1 lvln2 lvln3 lvln4 lvln5 lvln6 lvln7
+ v outp outn vdda vssa

* input sampling gate, p1 while smp
xmsn0 sp1b p1 ms vssa sg13_lv_nmos w=1u l=0.13u
xmsn1 ms smp vssa vssa sg13_lv_nmos w=1u l=0.13u
xmsp0 sp1b p1 vdda vdda sg13_lv_pmos w=1u l=0.13u
xmsp1 sp1b smp vdda vdda sg13_lv_pmos w=1u l=0.13u
xmsn2 sp1 sp1b vssa vssa sg13_lv_nmos w=2u l=0.13u
xmsp2 sp1 sp1b vdda vdda sg13_lv_pmos w=4u l=0.13u

* reset and loop bit drivers
xmrn0 rstb rst vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmrp0 rstb rst vdda vdda sg13_lv_pmos w=1u l=0.13u
xmrn1 rsti rstb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmrp1 rsti rstb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmvn0 vb v vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmvp0 vb v vdda vdda sg13_lv_pmos w=1u l=0.13u
xmvn1 vi vb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmvp1 vi vb vdda vdda sg13_lv_pmos w=1u l=0.13u

* C11 halves 0 to 7 take the coarse levels through one p2 switch to each rail a side
* 8x the unit switch, so that eight halves settle as through their own
xmrefp mrefp p2b vref vref sg13_lv_pmos w=8u l=0.13u
xmgndp mgndp p2 vssa vssa sg13_lv_nmos w=4u l=0.13u
xmrefn mrefn p2b vref vref sg13_lv_pmos w=8u l=0.13u
xmgndn mgndn p2 vssa vssa sg13_lv_nmos w=4u l=0.13u
xhp0 inp topp lvlp0 sp1 sp1b mrefp mgndp vref vdda vssa dsm_half
xhp1 inp topp lvlp1 sp1 sp1b mrefp mgndp vref vdda vssa dsm_half
xhp2 inp topp lvlp2 sp1 sp1b mrefp mgndp vref vdda vssa dsm_half
xhp3 inp topp lvlp3 sp1 sp1b mrefp mgndp vref vdda vssa dsm_half
xhp4 inp topp lvlp4 sp1 sp1b mrefp mgndp vref vdda vssa dsm_half
xhp5 inp topp lvlp5 sp1 sp1b mrefp mgndp vref vdda vssa dsm_half
xhp6 inp topp lvlp6 sp1 sp1b mrefp mgndp vref vdda vssa dsm_half
xhp7 inp topp lvlp7 sp1 sp1b mrefp mgndp vref vdda vssa dsm_half
xhn0 inn topn lvln0 sp1 sp1b mrefn mgndn vref vdda vssa dsm_half
xhn1 inn topn lvln1 sp1 sp1b mrefn mgndn vref vdda vssa dsm_half
xhn2 inn topn lvln2 sp1 sp1b mrefn mgndn vref vdda vssa dsm_half
xhn3 inn topn lvln3 sp1 sp1b mrefn mgndn vref vdda vssa dsm_half
xhn4 inn topn lvln4 sp1 sp1b mrefn mgndn vref vdda vssa dsm_half
xhn5 inn topn lvln5 sp1 sp1b mrefn mgndn vref vdda vssa dsm_half
xhn6 inn topn lvln6 sp1 sp1b mrefn mgndn vref vdda vssa dsm_half
xhn7 inn topn lvln7 sp1 sp1b mrefn mgndn vref vdda vssa dsm_half

* C11 halves 8 to 15 never move, so each rest level shares one switch
xmhpn bhp sp1 inp vssa sg13_lv_nmos w=2u l=0.13u
xmhpp bhp sp1b inp vdda sg13_lv_pmos w=4u l=0.13u
xmhpr bhp p2b vref vref sg13_lv_pmos w=4u l=0.13u
xmlpn blp sp1 inp vssa sg13_lv_nmos w=2u l=0.13u
xmlpp blp sp1b inp vdda sg13_lv_pmos w=4u l=0.13u
xmlpg blp p2 vssa vssa sg13_lv_nmos w=2u l=0.13u
xchp0 topp bhp cap_cmim w=5.77u l=5.77u
xchp1 topp bhp cap_cmim w=5.77u l=5.77u
xchp2 topp bhp cap_cmim w=5.77u l=5.77u
xchp3 topp bhp cap_cmim w=5.77u l=5.77u
xclp0 topp blp cap_cmim w=5.77u l=5.77u
xclp1 topp blp cap_cmim w=5.77u l=5.77u
xclp2 topp blp cap_cmim w=5.77u l=5.77u
xclp3 topp blp cap_cmim w=5.77u l=5.77u
xmhnn bhn sp1 inn vssa sg13_lv_nmos w=2u l=0.13u
xmhnp bhn sp1b inn vdda sg13_lv_pmos w=4u l=0.13u
xmhnr bhn p2b vref vref sg13_lv_pmos w=4u l=0.13u
xmlnn bln sp1 inn vssa sg13_lv_nmos w=2u l=0.13u
xmlnp bln sp1b inn vdda sg13_lv_pmos w=4u l=0.13u
xmlng bln p2 vssa vssa sg13_lv_nmos w=2u l=0.13u
xchn0 topn bhn cap_cmim w=5.77u l=5.77u
xchn1 topn bhn cap_cmim w=5.77u l=5.77u
xchn2 topn bhn cap_cmim w=5.77u l=5.77u
xchn3 topn bhn cap_cmim w=5.77u l=5.77u
xcln0 topn bln cap_cmim w=5.77u l=5.77u
xcln1 topn bln cap_cmim w=5.77u l=5.77u
xcln2 topn bln cap_cmim w=5.77u l=5.77u
xcln3 topn bln cap_cmim w=5.77u l=5.77u

* C12, one split unit a side
xfp topp vb p2 p2b vref vssa fbdac cw=5.77u
xfn topn vi p2 p2b vref vssa fbdac cw=5.77u

* top plates; p1e opens before the bottoms let go
xmtp0 topp p1e vcmi vssa sg13_lv_nmos w=4u l=0.13u
xmtp1 topp p2e sump vssa sg13_lv_nmos w=4u l=0.13u
xmtn0 topn p1e vcmi vssa sg13_lv_nmos w=4u l=0.13u
xmtn1 topn p2e sumn vssa sg13_lv_nmos w=4u l=0.13u

* Ci1 = 2 C11, top plate on the summing node
xcip sump outp cap_cmim w=32.66u l=32.66u
xcin sumn outn cap_cmim w=32.66u l=32.66u

* reset: summing nodes to vcmi, outputs shorted
xmrsp sump rsti vcmi vssa sg13_lv_nmos w=1u l=0.13u
xmrsn sumn rsti vcmi vssa sg13_lv_nmos w=1u l=0.13u
xmron outp rsti outn vssa sg13_lv_nmos w=1u l=0.13u
xmrop outp rstb outn vdda sg13_lv_pmos w=2u l=0.13u

* charge from the p side raises outp, so sump is the inverting input
xota sumn sump outp outn vocm p1 p1b p2 p2b ibias vdda vssa ota1

* wire loads
cwip inp vssa 50f
cwin inn vssa 50f
cwtp topp vssa 30f
cwtn topn vssa 30f
cwsp sump vssa 15f
cwsn sumn vssa 15f
cwop outp vssa 30f
cwon outn vssa 30f
.ends dsm_stage1

* one C11 half: samples ain in sp1, and in p2 takes its level from the side's switched rails
* mref and mgnd; in p1 the halves on one rail are tied, all at ain
.subckt dsm_half ain top lvl sp1 sp1b mref mgnd vref vdda vssa
xmln lvlb lvl vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmlp lvlb lvl vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmsn bot sp1 ain vssa sg13_lv_nmos w=0.5u l=0.13u
xmsp bot sp1b ain vdda sg13_lv_pmos w=1u l=0.13u
xmdp bot lvlb mref vref sg13_lv_pmos w=1u l=0.13u
xmdn bot lvlb mgnd vssa sg13_lv_nmos w=0.5u l=0.13u
xc top bot cap_cmim w=5.77u l=5.77u
.ends dsm_half
