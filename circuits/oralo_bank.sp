.subckt oralo_bank dp dn gp gn code0 code1 code2 code3 vdd vss

* fixed tank capacitance
* drain 86 ff differential sets code 8 near 2.45 ghz at tt with the drawn blocks' wiring
* two anti-parallel mims, one bottom plate on each of dp and dn
xfixd1 dp dn cap_cmim w=5.30u l=5.30u
xfixd2 dn dp cap_cmim w=5.30u l=5.30u
* the gate winding has no fixed mim, because the pair's gates and the drawn plates' wiring
* already load it to three times the carrier

* bit 0 drivers
* a 6 um / 12 um inverter swings the switch gates of bit 3 in about 300 ps, since a switch that
* turns on slowly stays partly on at the lossy point of its branch and damps the tank
xndrive0 switch0 code0 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpdrive0 switch0 code0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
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

* bit 0 plate pull-downs
* 1 um is the smallest that grounds a bit 3 plate within a few ns against its 300k feed,
* and while off it adds only about 1 ff per winding
xpull0dp drain0p switch0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull0dn drain0n switch0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull0gp gate0p switch0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull0gn gate0n switch0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 0 drain branch
* bottom plates face the winding to keep the switch plates light
* 19.5 ff step per node
xcdrain0p drain0p dp cap_cmim w=4.30u l=4.30u
xcdrain0n drain0n dn cap_cmim w=4.30u l=4.30u
* 9.06 um keeps branch q near 67 at tt and above 40 at ss, 85 c
* two halves turned end for end give both plates the same junction
xsdrain0a drain0p switch0 drain0n vss sg13_lv_nmos w=4.53u l=0.13u ng=1 as=1.5402p ad=1.5402p ps=9.74u pd=9.74u
xsdrain0b drain0n switch0 drain0p vss sg13_lv_nmos w=4.53u l=0.13u ng=1 as=1.5402p ad=1.5402p ps=9.74u pd=9.74u

* bit 0 gate branch
* 16.8 ff step per node, 0.86 times the drain branch at its own swing
xcgate0p gate0p gp cap_cmim w=4.03u l=4.03u
xcgate0n gate0n gn cap_cmim w=4.03u l=4.03u
* 7.94 um scales the switch with the capacitance to hold the same q
xsgate0a gate0p switch0 gate0n vss sg13_lv_nmos w=3.97u l=0.13u ng=1 as=1.3498p ad=1.3498p ps=8.62u pd=8.62u
xsgate0b gate0n switch0 gate0p vss sg13_lv_nmos w=3.97u l=0.13u ng=1 as=1.3498p ad=1.3498p ps=8.62u pd=8.62u

* bit 1 drivers
xndrive1 switch1 code1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpdrive1 switch1 code1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnraise1 raise1 switch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpraise1 raise1 switch1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1 plate bias
xrtop1 raise1 bias1 vss rhigh w=0.5u l=46u
xrbottom1 bias1 vss vss rhigh w=0.5u l=46u
xrdrain1p drain1p bias1 vss rhigh w=0.5u l=92u
xrdrain1n drain1n bias1 vss rhigh w=0.5u l=92u
xrgate1p gate1p bias1 vss rhigh w=0.5u l=92u
xrgate1n gate1n bias1 vss rhigh w=0.5u l=92u

* bit 1 plate pull-downs
xpull1dp drain1p switch1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull1dn drain1n switch1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull1gp gate1p switch1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull1gn gate1n switch1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1 drain branch
* 39.0 ff step per node
xcdrain1p drain1p dp cap_cmim w=5.86u l=5.86u
xcdrain1n drain1n dn cap_cmim w=5.86u l=5.86u
xsdrain1a drain1p switch1 drain1n vss sg13_lv_nmos w=9.06u l=0.13u ng=2 as=3.0804p ad=1.7214p ps=19.48u pd=9.82u
xsdrain1b drain1n switch1 drain1p vss sg13_lv_nmos w=9.06u l=0.13u ng=2 as=3.0804p ad=1.7214p ps=19.48u pd=9.82u

* bit 1 gate branch
* 33.6 ff step per node, 0.86 times the drain branch at its own swing
xcgate1p gate1p gp cap_cmim w=5.48u l=5.48u
xcgate1n gate1n gn cap_cmim w=5.48u l=5.48u
xsgate1a gate1p switch1 gate1n vss sg13_lv_nmos w=7.94u l=0.13u ng=2 as=2.6996p ad=1.5086p ps=17.24u pd=8.7u
xsgate1b gate1n switch1 gate1p vss sg13_lv_nmos w=7.94u l=0.13u ng=2 as=2.6996p ad=1.5086p ps=17.24u pd=8.7u

* bit 2 drivers
xndrive2 switch2 code2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpdrive2 switch2 code2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnraise2 raise2 switch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpraise2 raise2 switch2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2 plate bias
xrtop2 raise2 bias2 vss rhigh w=0.5u l=46u
xrbottom2 bias2 vss vss rhigh w=0.5u l=46u
xrdrain2p drain2p bias2 vss rhigh w=0.5u l=92u
xrdrain2n drain2n bias2 vss rhigh w=0.5u l=92u
xrgate2p gate2p bias2 vss rhigh w=0.5u l=92u
xrgate2n gate2n bias2 vss rhigh w=0.5u l=92u

* bit 2 plate pull-downs
xpull2dp drain2p switch2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull2dn drain2n switch2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull2gp gate2p switch2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull2gn gate2n switch2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2 drain branch
* 77.9 ff step per node
xcdrain2p drain2p dp cap_cmim w=8.10u l=8.10u
xcdrain2n drain2n dn cap_cmim w=8.10u l=8.10u
xsdrain2a drain2p switch2 drain2n vss sg13_lv_nmos w=18.12u l=0.13u ng=4 as=4.8018p ad=3.4428p ps=29.3u pd=19.64u
xsdrain2b drain2n switch2 drain2p vss sg13_lv_nmos w=18.12u l=0.13u ng=4 as=4.8018p ad=3.4428p ps=29.3u pd=19.64u

* bit 2 gate branch
* 67.5 ff step per node, 0.86 times the drain branch at its own swing
xcgate2p gate2p gp cap_cmim w=7.57u l=7.57u
xcgate2n gate2n gn cap_cmim w=7.57u l=7.57u
xsgate2a gate2p switch2 gate2n vss sg13_lv_nmos w=15.88u l=0.13u ng=4 as=4.2082p ad=3.0172p ps=25.94u pd=17.4u
xsgate2b gate2n switch2 gate2p vss sg13_lv_nmos w=15.88u l=0.13u ng=4 as=4.2082p ad=3.0172p ps=25.94u pd=17.4u

* bit 3 drivers
xndrive3 switch3 code3 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpdrive3 switch3 code3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnraise3 raise3 switch3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpraise3 raise3 switch3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3 plate bias
xrtop3 raise3 bias3 vss rhigh w=0.5u l=46u
xrbottom3 bias3 vss vss rhigh w=0.5u l=46u
xrdrain3p drain3p bias3 vss rhigh w=0.5u l=92u
xrdrain3n drain3n bias3 vss rhigh w=0.5u l=92u
xrgate3p gate3p bias3 vss rhigh w=0.5u l=92u
xrgate3n gate3n bias3 vss rhigh w=0.5u l=92u

* bit 3 plate pull-downs
xpull3dp drain3p switch3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull3dn drain3n switch3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull3gp gate3p switch3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull3gn gate3n switch3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3 drain branch
* 155.9 ff step per node
xcdrain3p drain3p dp cap_cmim w=11.33u l=11.33u
xcdrain3n drain3n dn cap_cmim w=11.33u l=11.33u
xsdrain3a drain3p switch3 drain3n vss sg13_lv_nmos w=36.24u l=0.13u ng=8 as=8.2446p ad=6.8856p ps=48.94u pd=39.28u
xsdrain3b drain3n switch3 drain3p vss sg13_lv_nmos w=36.24u l=0.13u ng=8 as=8.2446p ad=6.8856p ps=48.94u pd=39.28u

* bit 3 gate branch
* 134.9 ff step per node, 0.86 times the drain branch at its own swing
xcgate3p gate3p gp cap_cmim w=10.56u l=10.56u
xcgate3n gate3n gn cap_cmim w=10.56u l=10.56u
xsgate3a gate3p switch3 gate3n vss sg13_lv_nmos w=31.76u l=0.13u ng=8 as=7.2254p ad=6.0344p ps=43.34u pd=34.8u
xsgate3b gate3n switch3 gate3p vss sg13_lv_nmos w=31.76u l=0.13u ng=8 as=7.2254p ad=6.0344p ps=43.34u pd=34.8u

.ends oralo_bank
