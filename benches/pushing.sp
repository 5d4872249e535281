ORALO supply pushing bench, code 8 at 1.08, 1.20 and 1.32 V
.include circuits/oralo.sp
.include benches/fixture.sp

* powered dc start with preset plates, then a differential kick
ikick xdut.dn xdut.dp pulse(0 50u 1n 50p 50p 200p)

.option method=gear reltol=1e-4
.control
set filetype=binary
alterparam powered=1
alterparam b3=1
let index = 0
foreach supply 1.08 1.20 1.32
  alterparam vdd = $supply
  reset
  * the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
  alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
  alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
  save vsrc vddc xdut.dp xdut.dn i(vsupply)
  tran 4p 80n 60n 4p
  write pushing_{$&index}.raw
  let index = index + 1
end
.endc
.end
