* startup: reference start-up of maegate from four supply ramps, no RF

.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* supply ramp: 0 -> v0 in 10 ns at power-up, held until t0, then v0 -> 1.0 V in tr
.param v0=0 t0=1u tr=10n
* to 1.0 V from 0 V and from 0.4 V, each in 10 ns and in 20 us; the start is when VREF is within 2%
* of settled and REFOK is high, the worst of the four cases
vsup sup 0 pwl(0 0 10n {v0} {t0} {v0} {t0+tr} 1.0)
rsup sup vrect 10

xdut rfp rfn vrect vout rstn en 0 maegate
xcoil rfp rfn 0 amp coil
vamp amp 0 0
ren vrect en 10k

.save v(vrect) v(xdut.vref) v(xdut.refok)

.control
set noaskquit

* ---- case 1: from 0 V, 10 ns ramp
alterparam v0=0
alterparam t0=1u
alterparam tr=10n
reset
tran 5n 7u
meas tran vf_f0 avg v(xdut.vref) from=6.8u to=7u
meas tran vchk_f0 when v(xdut.vref)=0.3 rise=1
meas tran okend_f0 find v(xdut.refok) at=7u
let e_f0 = abs(v(xdut.vref)/vf_f0 - 1)
meas tran tv_f0 when e_f0=0.02 cross=last
meas tran to_f0 when v(xdut.refok)=0.5 rise=last
let tc_f0 = tv_f0 - 1.01e-6 + 0*vchk_f0
if to_f0 - 1.01e-6 > tc_f0
  let tc_f0 = to_f0 - 1.01e-6
end
if tc_f0 < 0
  let tc_f0 = 0
end
if okend_f0 > 0.5
  let t_fast0_us = tc_f0*1e6
  print t_fast0_us
  set r_f0 = $&t_fast0_us
end

* ---- case 2: from 0 V, 20 us ramp
alterparam v0=0
alterparam t0=1u
alterparam tr=20u
reset
tran 10n 26u
meas tran vf_s0 avg v(xdut.vref) from=25.8u to=26u
meas tran vchk_s0 when v(xdut.vref)=0.3 rise=1
meas tran okend_s0 find v(xdut.refok) at=26u
let e_s0 = abs(v(xdut.vref)/vf_s0 - 1)
meas tran tv_s0 when e_s0=0.02 cross=last
meas tran to_s0 when v(xdut.refok)=0.5 rise=last
let tc_s0 = tv_s0 - 21e-6 + 0*vchk_s0
if to_s0 - 21e-6 > tc_s0
  let tc_s0 = to_s0 - 21e-6
end
if tc_s0 < 0
  let tc_s0 = 0
end
if okend_s0 > 0.5
  let t_slow0_us = tc_s0*1e6
  print t_slow0_us
  set r_s0 = $&t_slow0_us
end

* ---- case 3: from a settled 0.4 V, 10 ns ramp
alterparam v0=0.4
alterparam t0=5u
alterparam tr=10n
reset
tran 5n 11u
meas tran vf_f4 avg v(xdut.vref) from=10.8u to=11u
meas tran vchk_f4 when v(xdut.vref)=0.3 rise=1
meas tran okend_f4 find v(xdut.refok) at=11u
let e_f4 = abs(v(xdut.vref)/vf_f4 - 1)
meas tran tv_f4 when e_f4=0.02 cross=last
meas tran to_f4 when v(xdut.refok)=0.5 rise=last
let tc_f4 = tv_f4 - 5.01e-6 + 0*vchk_f4
if to_f4 - 5.01e-6 > tc_f4
  let tc_f4 = to_f4 - 5.01e-6
end
if tc_f4 < 0
  let tc_f4 = 0
end
if okend_f4 > 0.5
  let t_fast04_us = tc_f4*1e6
  print t_fast04_us
  set r_f4 = $&t_fast04_us
end

* ---- case 4: from a settled 0.4 V, 20 us ramp
alterparam v0=0.4
alterparam t0=5u
alterparam tr=20u
reset
tran 10n 30u
meas tran vf_s4 avg v(xdut.vref) from=29.8u to=30u
meas tran vchk_s4 when v(xdut.vref)=0.3 rise=1
meas tran okend_s4 find v(xdut.refok) at=30u
let e_s4 = abs(v(xdut.vref)/vf_s4 - 1)
meas tran tv_s4 when e_s4=0.02 cross=last
meas tran to_s4 when v(xdut.refok)=0.5 rise=last
let tc_s4 = tv_s4 - 25e-6 + 0*vchk_s4
if to_s4 - 25e-6 > tc_s4
  let tc_s4 = to_s4 - 25e-6
end
if tc_s4 < 0
  let tc_s4 = 0
end
if okend_s4 > 0.5
  let t_slow04_us = tc_s4*1e6
  print t_slow04_us
  set r_s4 = $&t_slow04_us
end

* ---- the worst case, printed only when all four cases gave a time (results of earlier runs live in
* ---- other plots, so each case hands its time on in a variable)
if $?r_f0 & $?r_s0 & $?r_f4 & $?r_s4
  let t_start_us = $r_f0
  if $r_s0 > t_start_us
    let t_start_us = $r_s0
  end
  if $r_f4 > t_start_us
    let t_start_us = $r_f4
  end
  if $r_s4 > t_start_us
    let t_start_us = $r_s4
  end
  print t_start_us
end
.endc

.end
