ORALO tuning bench, codes 0, 3, 7, 8, 11, 15 at vtune 0.6 V
.include circuits/oralo.sp
.include benches/fixture.sp
.include benches/stress_nodes.sp

* start from the powered dc point, so the bank plates and the pmos bias begin settled
* and a small differential kick starts the oscillation
ikick xdut.dn xdut.dp pulse(0 50u 1n 50p 50p 200p)

.option method=gear reltol=1e-4
.control
set filetype=binary
alterparam powered=1
foreach code 0 3 7 8 11 15
  let c = $code
  let bit3 = floor(c / 8)
  let bit2 = floor(c / 4) - 2 * floor(c / 8)
  let bit1 = floor(c / 2) - 2 * floor(c / 4)
  let bit0 = c - 2 * floor(c / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  * the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
  alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
  alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
  op
  * the pair block (channels and bias divider) draws all of the head's dc current from vtop;
  * read at the head and its steering switches into vtop, which are not drawn, because extraction
  * renumbers the pair's devices
  let dc_pair = abs(@n.xdut.xbias.xmhead.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmtop2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmtop3.nsg13_lv_pmos[ids])
  let dc_pair_ma = dc_pair * 1e3
  let dc_head_vds = v(vddc) - v(xdut.vtop)
  echo "dc_pair_code{$code}_ma = $&dc_pair_ma"
  echo "dc_head_vds_code{$code}_v = $&dc_head_vds"
  * the nodes that the measurements read; every sg13_lv terminal is saved by benches/stress_nodes.sp
  save vsrc i(vsupply)
  tran 4p 80n 60n 4p
  write tuning_{$code}.raw
end
.endc
.end
