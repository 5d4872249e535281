ORALO common-mode bench, codes 0 and 15, a kick into both drains with no differential seed
.include circuits/oralo.sp
.include benches/fixture.sp

* equal 10 fc kicks into each drain at 1 ns, from the powered dc point
ikickp 0 xdut.dp pulse(0 50u 1n 50p 50p 200p)
ikickn 0 xdut.dn pulse(0 50u 1n 50p 50p 200p)

.option method=gear reltol=1e-4
.control
set filetype=binary
alterparam powered=1
foreach code 0 15
  let bit = floor($code / 8)
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  alterparam b3 = $&bit
  reset
  * the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
  alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
  alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
  save xdut.dp xdut.dn
  tran 2p 12n 0 2p
  write common_mode_{$code}.raw
end
.endc
.end
