* maegate steady: PCE and output in steady state, store precharged

.param amp=1.5 rload=10k
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* constant amplitude, the store precharged to 0.8 amp, so the reference starts and the reset releases
vamp amp 0 {amp}
xcoil cp cn 0 amp coil
* zero-volt ammeters: the real power into the pins is v(rfp) i(vip) + v(rfn) i(vin)
vip cp rfp 0
vin cn rfn 0
xdut rfp rfn vrect vout rstn en 0 maegate
* EN held high from the store through 10 kohm
ren en vrect 10k
* the load, with its ammeter
vil vout vl 0
rl vl 0 {rload}

.ic v(vrect)={0.8*amp}
.save v(vrect) v(vout) v(rstn) v(rfp) v(rfn) i(vip) i(vin) i(vil) v(amp)
.tran 50p 3.5u 0 50p uic
.control
set filetype=binary
run
write steady.raw v(vrect) v(vout) v(rstn) v(rfp) v(rfn) i(vip) i(vin) i(vil) v(amp)
.endc
.end
