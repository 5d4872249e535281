ORALO tuning bench, codes 0, 3, 7, 8, 11, 15 at vtune 0.6 V
.include circuits/oralo.sp
.include benches/fixture.sp

* start from a small differential kick after the supply ramp
ikick xdut.dn xdut.dp pulse(0 50u 11n 50p 50p 200p)

.option method=gear reltol=1e-4
.control
set filetype=binary
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
* the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save all @n.xdut.xpair.xmn1.nsg13_lv_nmos[ids] @n.xdut.xpair.xmn2.nsg13_lv_nmos[ids] @n.xdut.xpair.xmp1.nsg13_lv_pmos[ids] @n.xdut.xpair.xmp2.nsg13_lv_pmos[ids]
tran 4p 150n 130n 4p
write tuning_0.raw
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=0
reset
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save all @n.xdut.xpair.xmn1.nsg13_lv_nmos[ids] @n.xdut.xpair.xmn2.nsg13_lv_nmos[ids] @n.xdut.xpair.xmp1.nsg13_lv_pmos[ids] @n.xdut.xpair.xmp2.nsg13_lv_pmos[ids]
tran 4p 150n 130n 4p
write tuning_3.raw
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
reset
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save all @n.xdut.xpair.xmn1.nsg13_lv_nmos[ids] @n.xdut.xpair.xmn2.nsg13_lv_nmos[ids] @n.xdut.xpair.xmp1.nsg13_lv_pmos[ids] @n.xdut.xpair.xmp2.nsg13_lv_pmos[ids]
tran 4p 150n 130n 4p
write tuning_7.raw
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
reset
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save all @n.xdut.xpair.xmn1.nsg13_lv_nmos[ids] @n.xdut.xpair.xmn2.nsg13_lv_nmos[ids] @n.xdut.xpair.xmp1.nsg13_lv_pmos[ids] @n.xdut.xpair.xmp2.nsg13_lv_pmos[ids]
tran 4p 150n 130n 4p
write tuning_8.raw
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
reset
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save all @n.xdut.xpair.xmn1.nsg13_lv_nmos[ids] @n.xdut.xpair.xmn2.nsg13_lv_nmos[ids] @n.xdut.xpair.xmp1.nsg13_lv_pmos[ids] @n.xdut.xpair.xmp2.nsg13_lv_pmos[ids]
tran 4p 150n 130n 4p
write tuning_11.raw
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
save all @n.xdut.xpair.xmn1.nsg13_lv_nmos[ids] @n.xdut.xpair.xmn2.nsg13_lv_nmos[ids] @n.xdut.xpair.xmp1.nsg13_lv_pmos[ids] @n.xdut.xpair.xmp2.nsg13_lv_pmos[ids]
tran 4p 150n 130n 4p
write tuning_15.raw
.endc
.end
