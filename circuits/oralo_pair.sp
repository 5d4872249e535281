* complementary cross-coupled pair, gates driven from the gate winding
.subckt oralo_pair dp dn gp gn vtop vss

* nmos, 6 fingers of 2 um: about 25 fF of gate per node with the pmos below keeps the gate node under 90 fF
xmn1 dp gn vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xmn2 dn gp vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* pmos 2.33 times the nmos, first cut for equal rising and falling drain edges
xmp1 dp gn vtop vtop sg13_lv_pmos w=28u l=0.13u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xmp2 dn gp vtop vtop sg13_lv_pmos w=28u l=0.13u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
.ends oralo_pair
