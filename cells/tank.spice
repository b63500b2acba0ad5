.subckt tank outp outn ct
* centre-tapped tank model, 104 nH a side, no mutual coupling
l1 outp ct 104n
l2 outn ct 104n

* parallel loss, Q = 2.03k / (2 pi 403M 104n) = 7.7
r1 outp ct 2.03k
r2 outn ct 2.03k
.ends tank
