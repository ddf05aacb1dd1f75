* rect_alone: output of the rectifier alone from the coil, 32 pF store, 10 kohm
.param amp=1.5 rload=10k
.include ../ip/rect.spice
.include coil.spice

vamp amp 0 {amp}
xcoil rfp rfn 0 amp coil
xrect rfp rfn vrect 0 rect
xstore vrect 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16
rl vrect 0 {rload}

* store precharged near its level, so 800 cycles settle it
.ic v(vrect)={0.8*amp}
.save v(vrect) v(amp)
.tran 50p 2305n 0 50p uic

.control
run

* two windows of 100 whole RF cycles, ending at cycle 1000
meas tran vrect_before avg v(vrect) from=1843.658n to=2074.115n
meas tran vrect_v avg v(vrect) from=2074.115n to=2304.572n
meas tran amp_v avg v(amp) from=2074.115n to=2304.572n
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
