@HEADER@

* stimulus
@SOURCES@

* loads and probes
@LOADS@

* defined storage states
@IC@

.control
tran @STEP@ @STOP@ uic
@MEASURES@
.endc
.end
