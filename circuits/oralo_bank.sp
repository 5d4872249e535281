.subckt oralo_bank dp dn gp gn code0 code1 code2 code3 vdd vss

* fixed tank capacitance
* drain 135 ff differential sets code 8 near 2.44 ghz at tt
* two anti-parallel mims, one bottom plate on each of dp and dn
xfixd1 dp dn cap_cmim w=6.64u l=6.64u
xfixd2 dn dp cap_cmim w=6.64u l=6.64u
* gate 40 ff differential, small because the pair's gates add about 80 ff per node
* it sets the upper resonance near three times the carrier (3.05 on the tank bench) with the pair's cgd across the windings
xfixg1 gp gn cap_cmim w=3.58u l=3.58u
xfixg2 gn gp cap_cmim w=3.58u l=3.58u

* bit 0 drivers
* 2 um / 4 um inverter swings the switch gates of bit 3 in about 200 ps
xndrive0 switch0 code0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdrive0 switch0 code0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnraise0 raise0 switch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpraise0 raise0 switch0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 0 plate bias
* off plates sit at vdd/2, so the gate-side switch stays under 1.5 v across gate and drain
* and its junctions stay out of conduction at the negative gate swing
* 150k halves settle the plates of bit 3 in about 0.5 us and draw 4 ua while the bit is off
xrtop0 raise0 bias0 vss rhigh w=0.5u l=46u
xrbottom0 bias0 vss vss rhigh w=0.5u l=46u
* 300k plate feeds hold the off-state q of bit 0 above 40 at every corner with little added plate load
xrdrain0p drain0p bias0 vss rhigh w=0.5u l=92u
xrdrain0n drain0n bias0 vss rhigh w=0.5u l=92u
xrgate0p gate0p bias0 vss rhigh w=0.5u l=92u
xrgate0n gate0n bias0 vss rhigh w=0.5u l=92u

* bit 0 drain branch
* bottom plates face the winding to keep the switch plates light
* 17.2 ff step per node
xcdrain0p drain0p dp cap_cmim w=4.04u l=4.04u
xcdrain0n drain0n dn cap_cmim w=4.04u l=4.04u
* 8 um keeps branch q near 67 at tt and above 40 at ss, 85 c
* two halves turned end for end give both plates the same junction
xsdrain0a drain0p switch0 drain0n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsdrain0b drain0n switch0 drain0p vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bit 0 gate branch
* 14.4 ff step per node, 0.84 times the drain branch at its own swing
xcgate0p gate0p gp cap_cmim w=3.73u l=3.73u
xcgate0n gate0n gn cap_cmim w=3.73u l=3.73u
* 6.8 um scales the switch with the capacitance to hold the same q
xsgate0a gate0p switch0 gate0n vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u
xsgate0b gate0n switch0 gate0p vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u

* bit 1 drivers
xndrive1 switch1 code1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdrive1 switch1 code1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnraise1 raise1 switch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpraise1 raise1 switch1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1 plate bias
xrtop1 raise1 bias1 vss rhigh w=0.5u l=46u
xrbottom1 bias1 vss vss rhigh w=0.5u l=46u
xrdrain1p drain1p bias1 vss rhigh w=0.5u l=92u
xrdrain1n drain1n bias1 vss rhigh w=0.5u l=92u
xrgate1p gate1p bias1 vss rhigh w=0.5u l=92u
xrgate1n gate1n bias1 vss rhigh w=0.5u l=92u

* bit 1 drain branch
* 34.4 ff step per node
xcdrain1p drain1p dp cap_cmim w=5.5u l=5.5u
xcdrain1n drain1n dn cap_cmim w=5.5u l=5.5u
xsdrain1a drain1p switch1 drain1n vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsdrain1b drain1n switch1 drain1p vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* bit 1 gate branch
* 28.9 ff step per node, 0.84 times the drain branch at its own swing
xcgate1p gate1p gp cap_cmim w=5.07u l=5.07u
xcgate1n gate1n gn cap_cmim w=5.07u l=5.07u
xsgate1a gate1p switch1 gate1n vss sg13_lv_nmos w=6.8u l=0.13u ng=2 as=2.312p ad=1.292p ps=14.96u pd=7.56u
xsgate1b gate1n switch1 gate1p vss sg13_lv_nmos w=6.8u l=0.13u ng=2 as=2.312p ad=1.292p ps=14.96u pd=7.56u

* bit 2 drivers
xndrive2 switch2 code2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdrive2 switch2 code2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnraise2 raise2 switch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpraise2 raise2 switch2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2 plate bias
xrtop2 raise2 bias2 vss rhigh w=0.5u l=46u
xrbottom2 bias2 vss vss rhigh w=0.5u l=46u
xrdrain2p drain2p bias2 vss rhigh w=0.5u l=92u
xrdrain2n drain2n bias2 vss rhigh w=0.5u l=92u
xrgate2p gate2p bias2 vss rhigh w=0.5u l=92u
xrgate2n gate2n bias2 vss rhigh w=0.5u l=92u

* bit 2 drain branch
* 68.8 ff step per node
xcdrain2p drain2p dp cap_cmim w=7.61u l=7.61u
xcdrain2n drain2n dn cap_cmim w=7.61u l=7.61u
xsdrain2a drain2p switch2 drain2n vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsdrain2b drain2n switch2 drain2p vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* bit 2 gate branch
* 57.8 ff step per node, 0.84 times the drain branch at its own swing
xcgate2p gate2p gp cap_cmim w=7.0u l=7.0u
xcgate2n gate2n gn cap_cmim w=7.0u l=7.0u
xsgate2a gate2p switch2 gate2n vss sg13_lv_nmos w=13.6u l=0.13u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
xsgate2b gate2n switch2 gate2p vss sg13_lv_nmos w=13.6u l=0.13u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u

* bit 3 drivers
xndrive3 switch3 code3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdrive3 switch3 code3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnraise3 raise3 switch3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpraise3 raise3 switch3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3 plate bias
xrtop3 raise3 bias3 vss rhigh w=0.5u l=46u
xrbottom3 bias3 vss vss rhigh w=0.5u l=46u
xrdrain3p drain3p bias3 vss rhigh w=0.5u l=92u
xrdrain3n drain3n bias3 vss rhigh w=0.5u l=92u
xrgate3p gate3p bias3 vss rhigh w=0.5u l=92u
xrgate3n gate3n bias3 vss rhigh w=0.5u l=92u

* bit 3 drain branch
* 137.6 ff step per node
xcdrain3p drain3p dp cap_cmim w=10.64u l=10.64u
xcdrain3n drain3n dn cap_cmim w=10.64u l=10.64u
xsdrain3a drain3p switch3 drain3n vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsdrain3b drain3n switch3 drain3p vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* bit 3 gate branch
* 115.6 ff step per node, 0.84 times the drain branch at its own swing
xcgate3p gate3p gp cap_cmim w=9.77u l=9.77u
xcgate3n gate3n gn cap_cmim w=9.77u l=9.77u
xsgate3a gate3p switch3 gate3n vss sg13_lv_nmos w=27.2u l=0.13u ng=8 as=6.188p ad=5.168p ps=37.64u pd=30.24u
xsgate3b gate3n switch3 gate3p vss sg13_lv_nmos w=27.2u l=0.13u ng=8 as=6.188p ad=5.168p ps=37.64u pd=30.24u

.ends oralo_bank
