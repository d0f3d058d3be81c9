cap_cmim instances of the converter, each on its own source
.include @header@
.include @netlist@

* each instance between the driven plate and a 0 V source that takes its current
vdrive drive 0 dc 0 ac 1
@instances@
.control
ac lin 1 @frequency@ @frequency@
@prints@
.endc
.end
