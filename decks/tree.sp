abceff tree bench @CELL@ @CORNER@
* ------------------------------------------------------------------------------
* tree.sp    driver into a receiver tree, a capacitor tree and a pi
* ------------------------------------------------------------------------------

.lib @MODELS@ @SECTION@
.option scale=1e-6
.temp @TEMP@

* supplies
.param vdd=@VDD@
@SUPPLIES@

* cells
@SUBCKTS@

* stimulus and point values
* Each driver input is a rail-to-rail ramp from its _0 level to its _1 level,
* so a side input is a ramp between equal levels. Every copy has its own
* sources on the same levels.
.param t0=10p ramp=100p
@PARAMS@

* real copy: transistor receivers
@REAL@

* tree copy: receivers as pin capacitors
@TREE@

* pi copy
@PI@

.control
*@begin point
unset fine finish stopat
@ALTER@
reset

* coarse run, to find every edge
tran @STEP@ @STOP@
@COARSE@
let last = @TEND@
@LATEST@
let fine = span / 40
let finish = last + 4 * span + 20p
let stopat = finish + fine

* fine run over the edges
* The coarse plot is destroyed first, so a fine run that fails leaves no
* plot and every measure below fails instead of reading the coarse data.
set fine = "$&fine"
set finish = "$&finish"
set stopat = "$&stopat"
destroy all
tran $fine $stopat
@MEASURE@
print @MEASURES@
destroy all
*@end point
.endc
.end
