* maegate clamp_iv: the clamp's current against the store voltage on a slow ramp
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice

* store forced through 10 ohm, held at 1.0 V for the reference, then 5 mV/us
vsrc src 0 pwl(0 0 1u 1.0 5u 1.0 205u 2.0)
rsrc src vrect 10
* the clamp through its ammeter
vcl vrect vclamp 0
xclamp vclamp 0 nb clamp
xref   vrect 0 vref nb refok ref
xdiv   vrect 0 tap div
xpor   vrect vout 0 tap vref nb refok en dec rstn por
xlsw   vrect vout dec en 0 lsw
xstore vrect 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16
ren en vrect 10k
cw_vrect vrect 0 5f
cw_vout  vout  0 1f
cw_rstn  rstn  0 1f
cw_en    en    0 1f
cw_vref  vref  0 1f
cw_nb    nb    0 1f
cw_refok refok 0 1f
cw_tap   tap   0 1f
cw_dec   dec   0 1f

.save v(vrect) i(vcl)
.tran 20n 205u 0 100n uic
.control
run
* past the knee the clamp holds the store, so current is read at 1.2 and 1.5 V only
meas tran knee_10ua_v find v(vrect) when i(vcl)=10u rise=1 from=5u
meas tran knee_1ma_v find v(vrect) when i(vcl)=1m rise=1 from=5u
meas tran i_at_1v2 find i(vcl) when v(vrect)=1.2 rise=1 from=5u
meas tran i_at_1v5 find i(vcl) when v(vrect)=1.5 rise=1 from=5u
meas tran knee_1p5ma_v find v(vrect) when i(vcl)=1.5m rise=1 from=5u
let i_1v2_ua = 1e6 * i_at_1v2
let i_1v5_ua = 1e6 * i_at_1v5
print i_1v2_ua i_1v5_ua
.endc
.end
