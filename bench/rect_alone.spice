* rect_alone: output of the rectifier alone from the coil, 32 pF store, 10 kohm
.param amp=1.5 rload=10k pre=0.8 cycles=1000
* RF period 2.304572 ns
.csparam tend={cycles*2.304572n}
.csparam tmid={(cycles-100)*2.304572n}
.csparam tstart={(cycles-200)*2.304572n}
.include ../ip/rect.spice
.include coil.spice

vamp amp 0 {amp}
xcoil rfp rfn 0 amp coil
xrect rfp rfn vrect 0 rect
xstore vrect 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16
rl vrect 0 {rload}

* store precharged near its level (pre of amp), so 800 cycles settle it at 1.5 V
.ic v(vrect)={pre*amp}
.save v(vrect) v(amp)

.control
tran 50p $&tend 0 50p uic

* two windows of 100 whole RF cycles, ending at the last cycle
meas tran vrect_before avg v(vrect) from=$&tstart to=$&tmid
meas tran vrect_v avg v(vrect) from=$&tmid to=$&tend
meas tran amp_v avg v(amp) from=$&tmid to=$&tend
let drift_pct = 100 * (vrect_v - vrect_before) / vrect_v
let vcr_pct = 100 * vrect_v / amp_v
print drift_pct

* An output that still moves is not steady state, so it gets no figure.
if abs(drift_pct) < 0.1
  print vcr_pct
else
  echo "store still drifting: no vcr_pct"
end
.endc
.end
