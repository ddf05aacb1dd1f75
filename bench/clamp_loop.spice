* clamp_loop: loop gain and phase margin of the shunt clamp at its clamping point

.param rload=100k
.param vsrc=2.0
.param rsrc=400

.include ../ip/clamp.spice
.include ../ip/ref.spice

* rectifier stand-in, store and load
vs src 0 {vsrc}
rs src e {rsrc}
xst e 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16
rl e 0 {rload}
* probe at the pin
vinj c e dc 0 ac 0
iinj 0 c dc 0 ac 0
xclamp c 0 nb clamp
xref c 0 vref nb refok ref
cw_vref vref 0 1f
cw_nb nb 0 1f
cw_refok refok 0 1f

.control
 * settled transient from an empty store: the clamping state the loop really reaches
 tran 10n 6u
 let vt_end = v(c)[length(v(c))-1]
 let it_end = -i(vinj)[length(v(c))-1]
 op
 let vop = v(c)
 let iop = -i(vinj)
 let dv = abs(vop - tran1.vt_end)
 if (dv < 0.01) & (iop > 2e-4)
  * The clamp senses and sinks at one pin, so the break is a one-port: T is Tv, once Tv*Ti = 1 shows that
  * nothing else crosses it.
  alter vinj acmag=1
  ac dec 50 1k 3g
  let tv = -v(e)/v(c)
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 50 1k 3g
  let ib = -i(vinj)
  let ti = -ib/(ib + 1)
  let onep = mag(ti*ac1.tv - 1)
  meas ac m_onep max onep
  if m_onep < 1e-6
   setplot ac1
   let tmag = db(tv)
   let tph = 180/pi*cph(tv)
   meas ac m_fu_hz when tmag=0 fall=1
   meas ac m_ph_fu find tph when tmag=0 fall=1
   meas ac m_tdc_db find tmag at=1k
   let pm_deg = 180 + m_ph_fu
   let fu_mhz = m_fu_hz/1e6
   let t_dc_db = m_tdc_db
   let iclamp_ma = op1.iop*1e3
   print pm_deg
   print fu_mhz
   print t_dc_db
   print iclamp_ma
  else
   echo "clamp_loop: the break is not a one-port (Tv*Ti differs from 1); no figure"
  end
 else
  echo "clamp_loop: operating point differs from the settled transient; no figure"
 end
.endc
.end
