* lumped 1:2 transformer, the one block with no layout in the kit
.subckt oralo_xfmr dp dn gp gn ctd ctg

* drain winding, 4 nH differential, q 10 at 2.45 GHz
* halves of 4n/(2*(1+0.5)) with k 0.5 between them
ldp dp d1 1.3333n
rdp d1 ctd 3.079
ldn ctd d2 1.3333n
rdn d2 dn 3.079

* gate winding, 16 nH differential, q 7 at 2.45 GHz
lgp gp g1 5.3333n
rgp g1 ctg 17.593
lgn ctg g2 5.3333n
rgn g2 gn 17.593

* half-to-half coupling 0.525 gives k = 2*0.525/(1+0.5) = 0.7 between windings
kd ldp ldn 0.5
kg lgp lgn 0.5
kx1 ldp lgp 0.525
kx2 ldp lgn 0.525
kx3 ldn lgp 0.525
kx4 ldn lgn 0.525
.ends oralo_xfmr
