* maegate iq: quiescent current from the store at vstore, no RF, no load

.param vstore=1.2
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* no RF; the pins start latched (RFP at the store, RFN at 0), iq_ua is the mean of the last 5 us of 20 us
vamp amp 0 0
xcoil rfp rfn 0 amp coil
xdut rfp rfn vrect vout rstn en 0 maegate
ren en vrect 10k
vst vs 0 {vstore}
rst vs vrect 10

.ic v(vs)={vstore} v(vrect)={vstore} v(rfp)={vstore} v(rfn)=0
.save v(vrect) v(rfp) v(rfn) v(rstn) i(vst)
.tran 10n 20u 0 10n uic
.control
run
meas tran iq_drawn avg i(vst) from=15u to=20u
let iq_ua = -1e6 * iq_drawn
print iq_ua
.endc
.end
