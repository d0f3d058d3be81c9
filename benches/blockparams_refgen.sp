refgen outputs under the converter's load
.include @header@
.include @netlist@

* reference through its pin and route, as in the converter deck
vrefs vref_src 0 {vref}
rref vref_src vref 10

* average charge that the fine stage's levels take from vref each clock
iload vref 0 @vref_load@

xref vref vcm vcmi vocm 0 refgen

.control
op
let vref_pin = v(vref)
let vcm_out = v(vcm)
let vcmi_out = v(vcmi)
let vocm_out = v(vocm)
print vref_pin vcm_out vcmi_out vocm_out
.endc
.end
