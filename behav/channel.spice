* ------------------------------------------------------------------------------
* channel.spice  Lumped lossy line stand-in for lane bring-up
* ------------------------------------------------------------------------------

.subckt channel in_p in_n out_p out_n
xp in_p out_p side
xn in_n out_n side
.ends channel

.subckt side in out
r1 in a 10
l1 a b 2n
c1 b 0 0.8p
r2 b c 10
l2 c d 2n
c2 d 0 0.8p
r3 d e 10
l3 e out 2n
c3 out 0 0.3p
.ends side
