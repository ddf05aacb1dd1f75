* clamp_alone: store voltage against clamp current, the clamp alone on a slow current ramp
.include ../ip/clamp.spice

* NB from one unit on 50 nA, as the reference sets it
inb 0 nb 50n
xbias nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* store charged at 5 uA, which stays under the first point, then ramped to 2 mA at 10 uA/us
iramp 0 vrect pwl(0 0 1u 5u 40u 5u 240u 2.005m)
xstore vrect 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16
vcl vrect vclamp 0
xclamp vclamp 0 nb clamp

.save v(vrect) i(vcl)
.tran 20n 240u 0 100n

.control
run
meas tran store_10ua_v find v(vrect) when i(vcl)=10u rise=1 from=30u
meas tran store_1p5ma_v find v(vrect) when i(vcl)=1.5m rise=1 from=30u
.endc
.end
