* coil: series-tuned coil and 100 ohm of source, outside the IP
.subckt coil RFP RFN VSS AMP

* AMP is the envelope (volts of differential peak); the sine runs on and only its envelope moves, so
* amplitude steps are phase-continuous
.param fc=433.92e6  $ w = 2.7263998e9 rad/s below
.param lc=10n
.param rq=0.9088  $ w*L/30 at 433.92 MHz
.param ct=13.453p  $ 1/(w^2 L)

* EMF, split over the two legs
bemf_p ep mid v = {0.5}*v(AMP)*sin(2.7263998e9*time)
bemf_n mid en v = {0.5}*v(AMP)*sin(2.7263998e9*time)
rmid mid VSS 10meg

* legs: L/2, R_Q/2, 2 C_t and 50 ohm each
lp ep lp1 {lc/2}
rqp lp1 cp1 {rq/2}
ctp cp1 sp1 {2*ct}
rsp sp1 RFP 50
ln en ln1 {lc/2}
rqn ln1 cn1 {rq/2}
ctn cn1 sn1 {2*ct}
rsn sn1 RFN 50

* DC paths
rdcp RFP VSS 10meg
rdcn RFN VSS 10meg
.ends coil
