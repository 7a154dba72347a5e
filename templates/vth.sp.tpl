* @TITLE@
.include "@MODEL@"
.temp @TEMP@
.option @OPTIONS@

* one-fin device, source and bulk at ground; a p device takes negative
* drain and gate voltages
vdrain drain 0 @VDS@
vgate gate 0 0
N1 drain gate 0 0 @DEVICE@ L=@LENGTH@ nfin=1

.control
dc vgate 0 @STOP@ @STEP@
let current = abs(i(vdrain))
let gate = abs(v(gate))
meas dc threshold find gate when current=@CURRENT@ cross=1
meas dc most max current
.endc
.end
