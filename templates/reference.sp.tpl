* @TITLE@
.include "@MODEL@"
.temp @TEMP@
.option @OPTIONS@

vpower supply 0 @VDD@
vin in 0 pwl(0 0 @START@ 0 @END@ @VDD@)

* chain of inverters of one-fin devices, the last one the load of the third
@CHAIN@

.control
tran @STEP@ @STOP@
meas tran delay trig v(first) val=@HALF@ fall=1 targ v(third) val=@HALF@ fall=1
meas tran final find v(third) at=@STOP@
.endc
.end
