* @TITLE@
.include "@MODEL@"
.temp @TEMP@
.option @OPTIONS@

@NETLIST@

vpower @POWER@ 0 @VDD@
vground @GROUND@ 0 0
x1 @PORTS@ @CELL@
