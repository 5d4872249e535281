ORALO supply pushing bench, code 8 at 1.08, 1.20 and 1.32 V
.include circuits/oralo.sp
.include benches/fixture.sp

ikick xdut.dn xdut.dp pulse(0 50u 11n 50p 50p 200p)

.option method=gear reltol=1e-4
.control
set filetype=binary
alterparam b3=1
alterparam vdd=1.08
reset
* the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save vsrc vddc xdut.dp xdut.dn i(vsupply)
tran 4p 150n 130n 4p
write pushing_0.raw
alterparam vdd=1.20
reset
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save vsrc vddc xdut.dp xdut.dn i(vsupply)
tran 4p 150n 130n 4p
write pushing_1.raw
alterparam vdd=1.32
reset
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save vsrc vddc xdut.dp xdut.dn i(vsupply)
tran 4p 150n 130n 4p
write pushing_2.raw
.endc
.end
