two-pole loop of ideal elements, broken between d and q
@PARAMETERS@

* q drives m through g1, m drives d through g2, and the break closes d onto q.
* The coupling capacitor cc is shorted in the closed loop, so the loop gain is
* g1*rm*g2*(rd||rq) / ((1 + s*rm*cm) * (1 + s*(rd||rq)*(cd+cq))).
.subckt loop
g1 0 m q 0 1m
rm m 0 10k
cm m 0 0.2n
g2 d 0 m 0 1m
rd d 0 20k
cd d 0 5n
rq q 0 20k
cq q 0 5n
cc d q 1n
@INJECTION@
.ends loop

xloop loop

.control
set wr_singlescale
set wr_vecnames
save @SAVES@
@RUNS@
echo loops_done = 1
.endc
.end
