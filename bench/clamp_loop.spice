* clamp_loop: loop gain and phase margin of the shunt clamp at its clamping point
*
* The clamp with the reference that biases it (NB and VREF), both on the clamp's side of the break and supplied
* from it as in the top, at its clamping point: the store (32 pF MIM), rload, and a stand-in for the rectifier
* (vsrc through rsrc: 2.0 V through 400 ohm, so the clamp sinks ~0.7 to 1.5 mA over the corners, and the
* rectifier's output resistance is a few hundred ohms).
*
* Loop gain. The clamp senses and sinks at the same pin (VRECT), and the reference also rides on it, so outside
* the two blocks the loop is the interconnection of two one-ports: their admittance Yc and the store side's
* impedance Ze. The probe is the general-loop one (a zero-volt source vinj in series at the pin and a current
* source iinj into it, two AC runs). Run 1 (voltage injection) gives Tv = -v(e)/v(c) = Yc*Ze; run 2 (current
* injection) gives Ti = -i(e->c)/i(into clamp) = 1/(Yc*Ze). At a one-port break Tian's combination
* (Tv*Ti - 1)/(Tv + Ti + 2) is identically zero, so the deck checks that Tv*Ti = 1 (nothing else crosses the
* break) and takes the loop gain T = Tv, whose Nyquist plot decides the closed-loop poles.
*
* The operating point is checked against a settled transient first: a high-gain loop, or a reference with a
* zero-current state, can converge to a wrong DC state, and then no figure is printed.
*
* Prints: pm_deg (phase margin at the unity crossing of T), fu_mhz (crossover), t_dc_db (low-frequency |T|),
* iclamp_ma (clamp and reference current at the operating point).

.param rload=100k
.param vsrc=2.0
.param rsrc=400

.include ../ip/clamp.spice
.include ../ip/ref.spice

vs src 0 {vsrc}
rs src e {rsrc}
xst e 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16
rl e 0 {rload}
vinj c e dc 0 ac 0
iinj 0 c dc 0 ac 0
xclamp c 0 nb vref clamp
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
