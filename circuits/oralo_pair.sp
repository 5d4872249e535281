* complementary cross-coupled pair, gates driven from the gate winding
.subckt oralo_pair dp dn gp gn vtop vss

* nmos, 8 fingers of 2.25 um: wide enough to hold the drain common mode near 0.41 v
xmn1 dp gn vss vss sg13_lv_nmos w=18u l=0.13u ng=8 as=4.095p ad=3.42p ps=26.14u pd=21.04u
xmn2 dn gp vss vss sg13_lv_nmos w=18u l=0.13u ng=8 as=4.095p ad=3.42p ps=26.14u pd=21.04u

* pmos 2.9 times the nmos keeps vtop near 0.82 v, so the head keeps 0.25 v at 1.08 v supply
* together about 80 ff per gate node, inside the 90 ff budget
xmp1 dp gn vtop vtop sg13_lv_pmos w=52u l=0.13u ng=24 as=10.53p ad=9.88p ps=66.05u pd=61.12u
xmp2 dn gp vtop vtop sg13_lv_pmos w=52u l=0.13u ng=24 as=10.53p ad=9.88p ps=66.05u pd=61.12u
.ends oralo_pair
