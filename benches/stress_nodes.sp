* every sg13_lv terminal of the oscillator, for the largest |Vgs| or |Vgd| of a run (oralo.oscillator.Run.stress)
* a deck that reads the stress includes this; .save adds to the saves of its .control section
.save vddc outp outn code0 code1 code2 code3 ibias
.save xdut.dp xdut.dn xdut.gp xdut.gn xdut.vtop xdut.xpair.pgn xdut.xpair.pgp
.save xdut.xbank.drain0n xdut.xbank.drain0p xdut.xbank.drain1n xdut.xbank.drain1p
.save xdut.xbank.drain2n xdut.xbank.drain2p xdut.xbank.drain3n xdut.xbank.drain3p
.save xdut.xbank.gate0n xdut.xbank.gate0p xdut.xbank.gate1n xdut.xbank.gate1p
.save xdut.xbank.gate2n xdut.xbank.gate2p xdut.xbank.gate3n xdut.xbank.gate3p
.save xdut.xbank.raise0 xdut.xbank.raise1 xdut.xbank.raise2 xdut.xbank.raise3
.save xdut.xbank.switch0 xdut.xbank.switch1 xdut.xbank.switch2 xdut.xbank.switch3
.save xdut.xbias.copy xdut.xbias.feed xdut.xbias.line xdut.xbias.seg2 xdut.xbias.seg3 xdut.xbias.dump2 xdut.xbias.dump3
.save xdut.xbias.timer xdut.xbias.bypass xdut.xbias.bypass_n xdut.xbias.sense xdut.xbias.senseref xdut.xbias.start
.save xdut.xbias.boostfeed xdut.xbias.boostgate xdut.xbias.join xdut.xbias.join_n xdut.xbias.jnand
.save xdut.xbias.btimer xdut.xbias.boost xdut.xbias.boost_n xdut.xbias.bslow xdut.xbias.boostgate_on xdut.xbias.boostgate_off
.save xdut.xbias.code0_p xdut.xbias.code0_n xdut.xbias.code1_p xdut.xbias.code1_n
.save xdut.xbias.code2_p xdut.xbias.code2_n xdut.xbias.code3_p xdut.xbias.code3_n
.save xdut.xbias.xedge0.slow xdut.xbias.xedge0.late xdut.xbias.xedge0.late_n xdut.xbias.xedge0.rise xdut.xbias.xedge0.fall
.save xdut.xbias.xedge1.slow xdut.xbias.xedge1.late xdut.xbias.xedge1.late_n xdut.xbias.xedge1.rise xdut.xbias.xedge1.fall
.save xdut.xbias.xedge2.slow xdut.xbias.xedge2.late xdut.xbias.xedge2.late_n xdut.xbias.xedge2.rise xdut.xbias.xedge2.fall
.save xdut.xbias.xedge3.slow xdut.xbias.xedge3.late xdut.xbias.xedge3.late_n xdut.xbias.xedge3.rise xdut.xbias.xedge3.fall
.save xdut.xbuffer.inn xdut.xbuffer.inp xdut.xbuffer.midn xdut.xbuffer.midp
