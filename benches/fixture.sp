* supply, reference, tuning voltage, codes and loads around one oralo

* supply through 2 ohm and 1 nh of package and board, ramped over 10 ns
.param tramp=10n powered=0 b0=0 b1=0 b2=0 b3=0
vsupply vsrc 0 pwl(0 {powered*vdd} {tramp} {vdd})
rsupply vsrc vfeed 2
lsupply vfeed vddc 1n

* 50 ua sunk from ibias, with 1 meg of source resistance
iref ibias 0 50u
rref ibias 0 1meg

* vtune held at 0.6 v by a loop filter of 10 k into 20 p with a 2 p shunt
vtunesrc vtsrc 0 0.6
rfilter vtsrc vtmid 10k
cfilter vtmid 0 20p
rzero vtmid vtune 1k
cshunt vtune 0 2p

* code bits rise with the supply, through 1 k each
vcode0 c0src 0 pwl(0 {powered*b0*vdd} {tramp} {b0*vdd})
vcode1 c1src 0 pwl(0 {powered*b1*vdd} {tramp} {b1*vdd})
vcode2 c2src 0 pwl(0 {powered*b2*vdd} {tramp} {b2*vdd})
vcode3 c3src 0 pwl(0 {powered*b3*vdd} {tramp} {b3*vdd})
rcode0 c0src code0 1k
rcode1 c1src code1 1k
rcode2 c2src code2 1k
rcode3 c3src code3 1k

xdut vddc 0 ibias vtune code0 code1 code2 code3 outp outn oralo

* the mixer input on each output
cloadp outp 0 50f
cloadn outn 0 50f
