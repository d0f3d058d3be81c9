* dsm_stage2: second integrator, C21 on x1, C22 feedback, ota2
.subckt dsm_stage2 inp inn vref vcmi vocm ibias p1 p1b p2 p2b p1e p1eb p2e p2eb rst v outp outn vdda vssa

* reset and loop bit drivers
xmrn0 rstb rst vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmrp0 rstb rst vdda vdda sg13_lv_pmos w=1u l=0.13u
xmrn1 rsti rstb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmrp1 rsti rstb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmvn0 vb v vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmvp0 vb v vdda vdda sg13_lv_pmos w=1u l=0.13u
xmvn1 vi vb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmvp1 vi vb vdda vdda sg13_lv_pmos w=1u l=0.13u

* C21, sixteen units a side, samples x1 in p1, bottoms shorted in p2
xmbp0 botp p1 inp vssa sg13_lv_nmos w=0.5u l=0.13u
xmbp1 botp p1b inp vdda sg13_lv_pmos w=1u l=0.13u
xmbn0 botn p1 inn vssa sg13_lv_nmos w=0.5u l=0.13u
xmbn1 botn p1b inn vdda sg13_lv_pmos w=1u l=0.13u
xmbs0 botp p2 botn vssa sg13_lv_nmos w=0.5u l=0.13u
xmbs1 botp p2b botn vdda sg13_lv_pmos w=1u l=0.13u
* C21 is built from the C22 unit, because the perimeter term would otherwise skew C22/C21 by 4%
xc21p0 topp botp cap_cmim w=2.04u l=2.04u
xc21p1 topp botp cap_cmim w=2.04u l=2.04u
xc21p2 topp botp cap_cmim w=2.04u l=2.04u
xc21p3 topp botp cap_cmim w=2.04u l=2.04u
xc21p4 topp botp cap_cmim w=2.04u l=2.04u
xc21p5 topp botp cap_cmim w=2.04u l=2.04u
xc21p6 topp botp cap_cmim w=2.04u l=2.04u
xc21p7 topp botp cap_cmim w=2.04u l=2.04u
xc21p8 topp botp cap_cmim w=2.04u l=2.04u
xc21p9 topp botp cap_cmim w=2.04u l=2.04u
xc21p10 topp botp cap_cmim w=2.04u l=2.04u
xc21p11 topp botp cap_cmim w=2.04u l=2.04u
xc21p12 topp botp cap_cmim w=2.04u l=2.04u
xc21p13 topp botp cap_cmim w=2.04u l=2.04u
xc21p14 topp botp cap_cmim w=2.04u l=2.04u
xc21p15 topp botp cap_cmim w=2.04u l=2.04u
xc21n0 topn botn cap_cmim w=2.04u l=2.04u
xc21n1 topn botn cap_cmim w=2.04u l=2.04u
xc21n2 topn botn cap_cmim w=2.04u l=2.04u
xc21n3 topn botn cap_cmim w=2.04u l=2.04u
xc21n4 topn botn cap_cmim w=2.04u l=2.04u
xc21n5 topn botn cap_cmim w=2.04u l=2.04u
xc21n6 topn botn cap_cmim w=2.04u l=2.04u
xc21n7 topn botn cap_cmim w=2.04u l=2.04u
xc21n8 topn botn cap_cmim w=2.04u l=2.04u
xc21n9 topn botn cap_cmim w=2.04u l=2.04u
xc21n10 topn botn cap_cmim w=2.04u l=2.04u
xc21n11 topn botn cap_cmim w=2.04u l=2.04u
xc21n12 topn botn cap_cmim w=2.04u l=2.04u
xc21n13 topn botn cap_cmim w=2.04u l=2.04u
xc21n14 topn botn cap_cmim w=2.04u l=2.04u
xc21n15 topn botn cap_cmim w=2.04u l=2.04u

* C22 = C21/8, one split unit a side
xfp topp vb p2 p2b vref vssa fbdac cw=2.04u
xfn topn vi p2 p2b vref vssa fbdac cw=2.04u

* top plates
xmtp0 topp p1e vcmi vssa sg13_lv_nmos w=1u l=0.13u
xmtp1 topp p2e sump vssa sg13_lv_nmos w=1u l=0.13u
xmtn0 topn p1e vcmi vssa sg13_lv_nmos w=1u l=0.13u
xmtn1 topn p2e sumn vssa sg13_lv_nmos w=1u l=0.13u

* Ci2 = 2 C21
xcip sump outp cap_cmim w=11.55u l=11.55u
xcin sumn outn cap_cmim w=11.55u l=11.55u

* reset: summing nodes to vcmi, outputs shorted
xmrsp sump rsti vcmi vssa sg13_lv_nmos w=0.5u l=0.13u
xmrsn sumn rsti vcmi vssa sg13_lv_nmos w=0.5u l=0.13u
xmron outp rsti outn vssa sg13_lv_nmos w=0.5u l=0.13u
xmrop outp rstb outn vdda sg13_lv_pmos w=1u l=0.13u

xota sumn sump outp outn vocm p1 p1b p2 p2b ibias vdda vssa ota2

* wire loads
cwtp topp vssa 10f
cwtn topn vssa 10f
cwsp sump vssa 5f
cwsn sumn vssa 5f
cwop outp vssa 20f
cwon outn vssa 20f
.ends dsm_stage2
