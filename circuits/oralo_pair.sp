* complementary cross-coupled pair, gates driven from the gate winding
.subckt oralo_pair dp dn gp gn ctd ctg vtop vss

* nmos, 8 fingers of 2.25 um: wide enough to hold the drain common mode near 0.41 v
xmn1 dp gn vss vss sg13_lv_nmos w=18u l=0.13u ng=8 as=4.095p ad=3.42p ps=26.14u pd=21.04u
xmn2 dn gp vss vss sg13_lv_nmos w=18u l=0.13u ng=8 as=4.095p ad=3.42p ps=26.14u pd=21.04u

* pmos gates coupled from the gate winding and biased from vtop
* 0.18 um, 38 fingers of 1.9 um, the w/l of 52/0.13: the longer channel takes the pmos part of the
* 1/f^3 corner at ff_cold from about 770 to 165 khz; longer still raises the bias resistors' noise
* and the model's frequency error
xmp1 dp pgn vtop vtop sg13_lv_pmos w=72.2u l=0.18u ng=38 as=14.29p ad=13.72p ps=91.04u pd=86.64u
xmp2 dn pgp vtop vtop sg13_lv_pmos w=72.2u l=0.18u ng=38 as=14.29p ad=13.72p ps=91.04u pd=86.64u
* coupling 14 um square: with the pmos gate capacitance it divides the gate winding's swing;
* against 16 um it lowers the pmos part of the 1 mhz phase noise, and at 12 um the model's kick fit ends on its bounds
xccn gn pgn cap_cmim w=14u l=14u
xccp gp pgp cap_cmim w=14u l=14u

* bias divider, 0.2 of vtop
xrtop vtop pbias vss rppd w=0.5u l=38.4u
xrbottom pbias vss vss rppd w=0.5u l=9.6u
xrgn pbias pgn vss rppd w=0.5u l=16.3u
xrgp pbias pgp vss rppd w=0.5u l=16.3u
* common-mode damping between the centre taps
* no dc flows, so the nmos gates still sit at the drains' common mode
xrdamp ctd ctg vss rppd w=1u l=1.7u
xcdamp1 ctd vss cap_cmim w=27u l=27u
.ends oralo_pair
