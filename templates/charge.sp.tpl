@HEADER@

* stimulus
@SOURCES@

* defined storage states
@IC@

.control
tran @STEP@ @STOP@ uic
meas tran charge integ i(vin_@PIN@) from=@START@ to=@STOP@
@WRITE@
.endc
.end
