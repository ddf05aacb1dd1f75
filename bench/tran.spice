* maegate tran: the whole circuit through bursts, a step, an overvoltage, RF off and an EN cycle, 10 kohm
*
* Envelope of the coil (each change over one RF cycle, the sine running on):
*   0      1.5 V burst from an empty store       5.0 us  RF off
*   2.0 us 1.4 V (step)                           6.0 us  1.1 V burst (below the release; review R4)
*   3.0 us 1.5 V                                  8.0 us  RF off
*   3.5 us 2.5 V (overvoltage)                    8.5 us  second 1.5 V burst, from the state the 1.1 V burst left
*   4.5 us 1.5 V                                  10.5 us EN low; 10.9 us EN high again; end 11.5 us
* EN comes from a CMOS inverter on the store (bench devices, kit models), whose input enb has 1 ns edges.
* tools/post.py tran counts in `misses` each condition missed and prints each condition's own figure:
*   release1_us             release within 2 us of the first burst
*   vout_gap_at_rise_pct    VOUT within 5% of VRECT at every RSTN rise (review R5)
*   vout_pre_step_pct       VOUT >= 75% of 1.5 V over the 100 cycles before the step
*   rstn_drops              RSTN stays high from the first release to RF off
*   vout_max_v              VOUT < 1.90 V through the whole run, the overvoltage included
*   rfoff_margin_ns         after RF off, RSTN low and the switch open (gate within 0.3 V of VRECT) before VRECT < 0.6 V,
*   rfoff_rstn_lead_ns      and RSTN low no later than the switch opens (review R3, R5); rfoff_vout_at_reset_pct:
*                           VOUT over VRECT when RSTN is asserted (printed, not counted)
*   burst11_rises/_falls    in the 1.1 V burst at most one RSTN rise and no fall after it (review R4)
*   vrect_max_v             VRECT never above 2.0 V
*   release2_us             the second 1.5 V burst releases within 2 us
*   en_low_rstn_lead_ns     EN low: RSTN low no later than the switch opens
*   en_high_rstn_delay_ns   EN high again: a fresh reset, RSTN low at EN's rise and rising after it
*   vout_min_released_pct   VOUT at least 90% of VRECT whenever RSTN is high (review L6)
.include ../ip/maegate.spice
.include ../ip/rect.spice
.include ../ip/clamp.spice
.include ../ip/ref.spice
.include ../ip/div.spice
.include ../ip/por.spice
.include ../ip/lsw.spice
.include coil.spice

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
