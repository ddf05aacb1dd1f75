rst: reset thresholds of maegate on a slow and a burst-speed VRECT ramp, no RF

.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

xdut rfp rfn vrect vout rstn en 0 maegate
xcoil rfp rfn 0 amp coil
vamp amp 0 0
ren en vrect 10k

* VRECT forced through 10 ohm; slow by default (0 to 1.2 V in 40 ms and back), and the control section
* switches to 1 V/us from 0.75 V, under every rising trip with the reference already running
.param slow=1
vramp vr 0 pwl(0 0 {40m*slow+1u*(1-slow)} {1.2*slow+0.75*(1-slow)} {40.5m*slow+11u*(1-slow)} {1.2*slow+0.75*(1-slow)}
+ {41m*slow+11.45u*(1-slow)} 1.2 {42m*slow+16.45u*(1-slow)} 1.2 {82m*slow+17.65u*(1-slow)} 0)
rsrc vr vrect 10

.save v(vrect) v(xdut.dec) v(xdut.vref)

.control
set noaskquit

* ---- slow ramp: 20 us steps at most (0.6 mV of VRECT)
* the release is DEC's first upward crossing of VRECT/2 after 20 ms, the assertion its next downward one;
* VREF's error is against the mean of the top hold's last millisecond
tran 10u 82m 0 20u uic
let half = v(vrect)/2
meas tran v_rise_v find v(vrect) when v(xdut.dec)=half rise=1 from=20m
meas tran t_rise_slow when v(xdut.dec)=half rise=1 from=20m
meas tran v_fall_slow find v(vrect) when v(xdut.dec)=half fall=1 from=42m
meas tran t_fall_slow when v(xdut.dec)=half fall=1 from=42m
meas tran vref_top_slow avg v(xdut.vref) from=41m to=42m
meas tran vref_rise_slow find v(xdut.vref) at=t_rise_slow
meas tran vref_fall_slow find v(xdut.vref) at=t_fall_slow
let hyst_mv = (v_rise_v - v_fall_slow)*1000
let vref_err_rise_pct = 100*(vref_rise_slow/vref_top_slow - 1)
let vref_err_fall_pct = 100*(vref_fall_slow/vref_top_slow - 1)
print hyst_mv vref_err_rise_pct vref_err_fall_pct
* results live in this run's plot, so the slow errors are handed on as variables
set err_rise_slow = $&vref_err_rise_pct
set err_fall_slow = $&vref_err_fall_pct

* ---- fast ramp, 1 V/us from 0.75 V at 11 us; the top hold ends at 16.45 us
alterparam slow=0
reset
tran 1n 17.65u 0 1n uic
let half_fast = v(vrect)/2
meas tran v_rise_fast_v find v(vrect) when v(xdut.dec)=half_fast rise=1 from=11u
meas tran t_rise_fast when v(xdut.dec)=half_fast rise=1 from=11u
meas tran v_fall_fast find v(vrect) when v(xdut.dec)=half_fast fall=1 from=16.45u
meas tran t_fall_fast when v(xdut.dec)=half_fast fall=1 from=16.45u
meas tran vref_top_fast avg v(xdut.vref) from=15.45u to=16.45u
meas tran vref_rise_fast find v(xdut.vref) at=t_rise_fast
meas tran vref_fall_fast find v(xdut.vref) at=t_fall_fast
let hyst_fast_mv = (v_rise_fast_v - v_fall_fast)*1000
let vref_err_rise_fast_pct = 100*(vref_rise_fast/vref_top_fast - 1)
let vref_err_fall_fast_pct = 100*(vref_fall_fast/vref_top_fast - 1)
print hyst_fast_mv vref_err_rise_fast_pct vref_err_fall_fast_pct

* ---- the worst error of the four
let vref_err_pct = abs($err_rise_slow)
if abs($err_fall_slow) > vref_err_pct
  let vref_err_pct = abs($err_fall_slow)
end
if abs(vref_err_rise_fast_pct) > vref_err_pct
  let vref_err_pct = abs(vref_err_rise_fast_pct)
end
if abs(vref_err_fall_fast_pct) > vref_err_pct
  let vref_err_pct = abs(vref_err_fall_fast_pct)
end
print vref_err_pct
.endc
.end
