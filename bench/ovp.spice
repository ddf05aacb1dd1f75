* maegate ovp: overvoltage with the load connected

.param amp=2.5 rload=100k base=1.5
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* released through a burst at base (1.5 V) from empty, then amp (2.5 V) from 3.0 to 4.5 us and back to base
vamp amp 0 pwl(0 0 2.3n {base} 3u {base} 3.0023u {amp} 4.5u {amp} 4.5023u {base})
xcoil cp cn 0 amp coil
vip cp rfp 0
vin cn rfn 0
xdut rfp rfn vrect vout rstn en 0 maegate
ren en vrect 10k
vil vout vl 0
rl vl 0 {rload}

.ic v(vrect)=0
.save v(vrect) v(vout) v(rstn) v(amp)
.tran 50p 5.5u 0 50p uic
.control
set filetype=binary
run
write ovp.raw v(vrect) v(vout) v(rstn) v(amp)
.endc
.end
