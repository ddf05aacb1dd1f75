* maegate burst: reset release after a burst from an empty store (review R7)
*
* The coil's envelope rises to `amp` over one RF cycle at t = 0; the store and every node start at 0.
* tools/post.py burst prints t_release_us: from the burst to RSTN's first rise through VOUT/2, counted only
* after VRECT has passed 0.6 V with RSTN read low there; vout_release_v, VOUT at that rise; and
* tap_ratio_err_pct, the largest deviation of TAP/VRECT (cycle means) from its settled value from 0.5 us
* after the burst to the end.
.param amp=1.5 rload=10k
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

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
.tran 50p 3u 0 50p uic
.control
set filetype=binary
run
write burst.raw v(vrect) v(vout) v(rstn) v(amp) v(xdut.tap)
.endc
.end
