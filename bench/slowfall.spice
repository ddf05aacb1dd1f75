* maegate slowfall: reset on a slow fall of the amplitude
.param rload=10k
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* released at 1.5 V from an empty store, then 0.1 V/us to 1.2 V (above every falling trip) and 16 mV/us
* to 0.95 V, so VRECT passes the falling trip at ~20 mV/us, under the brown-out path's lag threshold
vamp amp 0 pwl(0 0 2.3n 1.5 1.5u 1.5 4.5u 1.2 20.1u 0.95)
xcoil cp cn 0 amp coil
vip cp rfp 0
vin cn rfn 0
xdut rfp rfn vrect vout rstn en 0 maegate
ren en vrect 10k
vil vout vl 0
rl vl 0 {rload}

.ic v(vrect)=0
.save v(vrect) v(vout) v(rstn) v(amp)
.tran 50p 20.1u 0 50p uic
.control
set filetype=binary
run
write slowfall.raw v(vrect) v(vout) v(rstn) v(amp)
.endc
.end
