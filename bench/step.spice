* maegate step: output settling after an amplitude step, reset released

.param amp=1.5 amp_step=1.4 rload=10k
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* step from amp to amp_step at 2.5 us over one RF cycle, the sine running on
vamp amp 0 pwl(0 {amp} 2.5u {amp} 2.5023u {amp_step})
xcoil cp cn 0 amp coil
vip cp rfp 0
vin cn rfn 0
xdut rfp rfn vrect vout rstn en 0 maegate
ren en vrect 10k
vil vout vl 0
rl vl 0 {rload}

.ic v(vrect)={0.8*amp}
.save v(vrect) v(vout) v(rstn) v(amp)
.tran 50p 4.5u 0 50p uic
.control
set filetype=binary
run
write step.raw v(vrect) v(vout) v(rstn) v(amp)
.endc
.end
