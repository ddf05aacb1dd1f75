* maegate clamp_share: the clamp's draw in steady state at the top of the amplitude range
.param amp=1.8 rload=10k
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

vamp amp 0 {amp}
xcoil cp cn 0 amp coil
vip cp rfp 0
vin cn rfn 0
ren en vrect 10k
vil vout vl 0
rl vl 0 {rload}

* the top as in ip/maegate.spice, with the clamp fed through its ammeter
xrect  rfp rfn vrect 0 rect
vcl vrect vclamp 0
xclamp vclamp 0 nb clamp
xref   vrect 0 vref nb refok ref
xdiv   vrect 0 tap div
xpor   vrect vout 0 tap vref nb refok en dec rstn por
xlsw   vrect vout dec en 0 lsw
xstore vrect 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16
cw_rfp   rfp   0 5f
cw_rfn   rfn   0 5f
cw_vrect vrect 0 5f
cw_vout  vout  0 1f
cw_rstn  rstn  0 1f
cw_en    en    0 1f
cw_vref  vref  0 1f
cw_nb    nb    0 1f
cw_refok refok 0 1f
cw_tap   tap   0 1f
cw_dec   dec   0 1f

.ic v(vrect)={0.8*amp}
.save v(vrect) v(vout) v(rstn) v(rfp) v(rfn) i(vip) i(vin) i(vil) i(vcl) v(amp)
.tran 50p 3.5u 0 50p uic
.control
set filetype=binary
run
write clamp_share.raw v(vrect) v(vout) v(rstn) v(rfp) v(rfn) i(vip) i(vin) i(vil) i(vcl) v(amp)
.endc
.end
