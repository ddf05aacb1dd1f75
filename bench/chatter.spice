* maegate chatter: reset through a slow amplitude sweep near the release, 10 kohm

.param rload=10k
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* 1.0 V burst from empty, then 50 mV steps every 2 us up to 1.3 V and back to 1.0 V
vamp amp 0 pwl(0 0 2.3n 1.0 2u 1 2.0023u 1.05 4u 1.05 4.0023u 1.1 6u 1.1 6.0023u 1.15 8u 1.15 8.0023u 1.2 10u
+ 1.2 10.0023u 1.25 12u 1.25 12.0023u 1.3 14u 1.3 14.0023u 1.25 16u 1.25 16.0023u 1.2 18u 1.2 18.0023u 1.15
+ 20u 1.15 20.0023u 1.1 22u 1.1 22.0023u 1.05 24u 1.05 24.0023u 1)
xcoil cp cn 0 amp coil
vip cp rfp 0
vin cn rfn 0
xdut rfp rfn vrect vout rstn en 0 maegate
ren en vrect 10k
vil vout vl 0
rl vl 0 {rload}

.ic v(vrect)=0
.save v(vrect) v(vout) v(rstn) v(amp)
.tran 50p 26u 0 50p uic
.control
set filetype=binary
run
write chatter.raw v(vrect) v(vout) v(rstn) v(amp)
.endc
.end
