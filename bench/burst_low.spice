* maegate burst_low: a burst from an empty store at an amplitude near the reset thresholds (1.0 to 1.3 V)

.param amp=1.2 rload=10k
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* envelope up to amp over one RF cycle, every node from 0
vamp amp 0 pwl(0 0 2.3045n {amp})
xcoil cp cn 0 amp coil
vip cp rfp 0
vin cn rfn 0
xdut rfp rfn vrect vout rstn en 0 maegate
ren en vrect 10k
vil vout vl 0
rl vl 0 {rload}

.ic v(vrect)=0
.save v(vrect) v(vout) v(rstn) v(amp) v(xdut.tap)
.tran 50p 4u 0 50p uic
.control
set filetype=binary
run
write burst_low.raw v(vrect) v(vout) v(rstn) v(amp) v(xdut.tap)
.endc
.end
