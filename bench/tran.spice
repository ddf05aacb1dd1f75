* maegate tran: the whole circuit through a sequence of bursts, steps and an EN cycle, 10 kohm

.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

* 1.5 V burst, 1.4 V step at 2.0 us and back at 3.0 us, 2.5 V from 3.5 to 4.5 us, RF off at 5.0 us,
* 1.1 V burst at 6.0 us, RF off at 8.0 us, 1.5 V burst at 8.5 us; EN low at 10.5 us and high at 10.9 us
vamp amp 0 pwl(0 0 2.3n 1.5 2u 1.5 2.0023u 1.4 3u 1.4 3.0023u 1.5 3.5u 1.5 3.5023u 2.5 4.5u 2.5 4.5023u 1.5
+ 5u 1.5 5.0023u 0 6u 0 6.0023u 1.1 8u 1.1 8.0023u 0 8.5u 0 8.5023u 1.5)
xcoil cp cn 0 amp coil
vip cp rfp 0
vin cn rfn 0
xdut rfp rfn vrect vout rstn en 0 maegate
vil vout vl 0
rl vl 0 10k
* EN driver: a bench inverter on the store, input enb (high = EN low)
venb enb 0 pwl(0 0 10.5u 0 10.501u 1.2 10.9u 1.2 10.901u 0)
xenp en enb vrect vrect sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn en enb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ic v(vrect)=0
.save v(vrect) v(vout) v(rstn) v(amp) v(enb) v(en) v(xdut.xlsw.gate)
.tran 50p 11.5u 0 50p uic
.control
set filetype=binary
run
write tran.raw v(vrect) v(vout) v(rstn) v(amp) v(enb) v(en) v(xdut.xlsw.gate)
.endc
.end
