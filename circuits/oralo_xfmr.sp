* lumped 1:2 transformer, the one block with no layout in the kit
.subckt oralo_xfmr dp dn gp gn ctd ctg

* drain winding, 3.74 nH differential, q 10 at 2.45 GHz; 0.935 of 4 nH brings the carrier
* back up by the 3.5 % that the 0.18 um pmos of the pair takes off it, code 8 near 2.445 ghz at tt
* halves of 3.74n/(2*(1+0.5)) with k 0.5 between them
ldp dp d1 1.2467n
rdp d1 ctd 2.8789
ldn ctd d2 1.2467n
rdn d2 dn 2.8789

* gate winding, 14.96 nH differential (four times the drain winding), q 7 at 2.45 GHz
lgp gp g1 4.9867n
rgp g1 ctg 16.449
lgn ctg g2 4.9867n
rgn g2 gn 16.449

* half-to-half coupling 0.525 gives k = 2*0.525/(1+0.5) = 0.7 between windings
kd ldp ldn 0.5
kg lgp lgn 0.5
kx1 ldp lgp 0.525
kx2 ldp lgn 0.525
kx3 ldn lgp 0.525
kx4 ldn lgn 0.525
.ends oralo_xfmr
