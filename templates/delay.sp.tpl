@HEADER@

* stimulus
@SOURCES@

* load
cload @OUTPUT@ 0 @LOAD@

* starting state
@IC@

.control
tran @STEP@ @STOP@
meas tran delay trig v(@INPUT@) val=@HALF@ td=@START@ @INPUT_EDGE@=1 targ v(@OUTPUT@) val=@HALF@ td=@START@ @OUTPUT_EDGE@=1
meas tran transition trig v(@OUTPUT@) val=@FIRST@ td=@START@ @OUTPUT_EDGE@=1 targ v(@OUTPUT@) val=@SECOND@ td=@START@ @OUTPUT_EDGE@=1
meas tran final find v(@OUTPUT@) at=@FINAL@
meas tran held find v(@OUTPUT@) at=@HOLD@
.endc
.end
