abceff arc bench @CELL@ @CORNER@
* ------------------------------------------------------------------------------
* arc.sp    cell arc bench, ramp input into capacitive loads
* ------------------------------------------------------------------------------

.lib @MODELS@ @SECTION@
.option scale=1e-6
.temp @TEMP@

* supplies
.param vdd=@VDD@
vpwr vpwr 0 {vdd}

* cell under test
@SUBCKT@

* stimulus and loads
* Each input is a rail-to-rail ramp from its _0 level to its _1 level, so a
* side input is simply a ramp between equal levels.
.param t0=10p ramp=100p
@PARAMS@
@SOURCES@
@LOADS@
xdut @PORTS@ @CELLNAME@

.control
*@begin point
unset fine finish stopat
@ALTER@
reset

* coarse run, to find the output edge
tran @STEP@ @STOP@
meas tran c20 when v(@OUT@)=@V20@ cross=1
meas tran c80 when v(@OUT@)=@V80@ cross=1
let span = abs(c80 - c20)
let fine = span / 40
let last = @TEND@
if c20 > last
  let last = c20
end
if c80 > last
  let last = c80
end
let finish = last + 4 * span + 20p
let stopat = finish + fine

* fine run over the edge
* The coarse plot is destroyed first, so a fine run that fails leaves no
* plot and every measure below fails instead of reading the coarse data.
* The run goes one step past the charge window, whose end a last time step
* can otherwise miss by rounding.
set fine = "$&fine"
set finish = "$&finish"
set stopat = "$&stopat"
destroy all
tran $fine $stopat
meas tran t50 when v(@OUT@)=@V50@ cross=1
meas tran t20 when v(@OUT@)=@V20@ cross=1
meas tran t80 when v(@OUT@)=@V80@ cross=1
let vend = v(@OUT@)[length(v(@OUT@)) - 1]
meas tran qin integ i(@SOURCE@) from=0 to=$finish
print @MEASURES@
destroy all
*@end point
.endc
.end
