.subckt oralo_bias vdd vss ibias code0 code1 code2 code3 vtop

* reference diode
xmdiode ibias ibias vdd vdd sg13_lv_pmos w=44u l=2u ng=22 as=8.38p ad=8.36p ps=52.54u pd=52.36u

* current gain of 6 ahead of the filter
* the bypassed line settles with the feed diode's gm, six times the reference diode's
xmcopy copy ibias vdd vdd sg13_lv_pmos w=44u l=2u ng=22 as=8.38p ad=8.36p ps=52.54u pd=52.36u
xmsinkref copy copy vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.72p ad=1.52p ps=11.44u pd=9.52u
xmsink feed copy vss vss sg13_lv_nmos w=48u l=2u ng=24 as=9.16p ad=9.12p ps=57.3u pd=57.1u

* feed diode, 6 units of 22 fingers of 2 um, trimmed to 136 fingers for the copies' systematic gain
* 2 um long, like the head, for the head's own flicker noise, which the filter cannot remove
xmfeed feed feed vdd vdd sg13_lv_pmos w=272u l=2u ng=136 as=51.8p ad=51.7p ps=324.8u pd=323.7u

* filtered head line, pole near 12 khz at tt
* above the pole the resistor's noise reaches the head as 4kT / (R (2 pi f C)^2) and the feed's as 1 / (2 pi f R C)^2,
* so both fall with R and C
* the head's gate current, 12 na at ff_hot, flows through the filter resistor and moves the head current by
* 0.44 % at ff_cold with 80 kohm when the bypass opens (0.5 % allowed), so r stays there
xrfilter feed line vss rhigh w=0.5u l=24.6u
* 150 pf of mim beside the head's own 20 pf; more slows the latch's pull-down at start-up
* the line's capacitance is returned to vdd, so supply steps do not move the head's vsg
xcline1 line vdd cap_cmim w=100u l=100u
xcline2 line vdd cap_cmim w=100u l=100u
xcline3 line vdd cap_cmim w=100u l=100u
xcline4 line vdd cap_cmim w=100u l=100u
xcline5 line vdd cap_cmim w=100u l=100u
xcline6 line vdd cap_cmim w=100u l=100u
xcline7 line vdd cap_cmim w=100u l=100u
xcline8 line vdd cap_cmim w=100u l=100u
xcline9 line vdd cap_cmim w=100u l=100u
xcline10 line vdd cap_cmim w=100u l=100u

* filter bypass
* equal nmos and pmos halves, so their channel charges cancel when it opens
xmbypn feed bypass line vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.2p ad=15.2p ps=95.2u pd=95.2u
xmbypp feed bypass_n line vdd sg13_lv_pmos w=80u l=0.13u ng=40 as=15.2p ad=15.2p ps=95.2u pd=95.2u

* head segments, gates on the line
* 18.9 units always on, the current of codes 12 to 15
xmhead vtop line vdd vdd sg13_lv_pmos w=832u l=2u ng=416 as=158.5p ad=158.1p ps=993.4u pd=990.1u
* 3.5 units steered off by code2, so codes 4 to 7 keep the former 25.7 units
xmseg2 seg2 line vdd vdd sg13_lv_pmos w=154u l=2u ng=77 as=29.34p ad=29.26p ps=183.9u pd=183.3u
* 6.8 units steered off by code3, so codes 0 to 3 keep 29.2 units
xmseg3 seg3 line vdd vdd sg13_lv_pmos w=298u l=2u ng=149 as=56.77p ad=56.62p ps=355.8u pd=354.6u

* steering switches
xmtop2 seg2 code2_p vtop vdd sg13_lv_pmos w=80u l=0.13u ng=40 as=15.2p ad=15.2p ps=95.5u pd=95.2u
xmdump2 seg2 code2_n dump2 vdd sg13_lv_pmos w=80u l=0.13u ng=40 as=15.2p ad=15.2p ps=95.5u pd=95.2u
xmtop3 seg3 code3_p vtop vdd sg13_lv_pmos w=136u l=0.13u ng=68 as=25.9p ad=25.8p ps=162.4u pd=161.8u
xmdump3 seg3 code3_n dump3 vdd sg13_lv_pmos w=136u l=0.13u ng=68 as=25.9p ad=25.8p ps=162.4u pd=161.8u

* dump loads
* sized to hold each steered drain near vtop's level, so the segment stays in saturation
xrdump2 dump2 vss vss rppd w=1u l=14u
xrdump3 dump3 vss vss rppd w=1u l=7u

* code buffers and delayed copies
* the delay of 2 to 3 ns sets the width of the edge pulse
xedge0 code0 code0_p code0_n timer vdd vss oralo_bias_edge
xedge1 code1 code1_p code1_n timer vdd vss oralo_bias_edge
xedge2 code2 code2_p code2_n timer vdd vss oralo_bias_edge
xedge3 code3 code3_p code3_n timer vdd vss oralo_bias_edge

* one-shot
* the timer charges from a 2.3 ua copy of the reference once the start-up latch has let go,
* and every code edge empties it
xmtimer timer ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xctimer timer vss cap_cmim w=34u l=34u
xmtreset timer start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtimn bypass timer vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtimp bypass timer vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbypinvn bypass_n bypass vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbypinvp bypass_n bypass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* the line rides up with vdd on the supply ramp, since its capacitance is returned there
* xmstart pulls the line down until its sense copy carries 10/7 of a copy of the reference diode,
* then xmhold latches it off
* the kick overshoots, so it stops at 70 % and lands near the line's level
xmsense sense line vdd vdd sg13_lv_pmos w=20u l=2u ng=10 as=3.81p ad=3.8p ps=23.9u pd=23.8u
xmsenseref senseref ibias vdd vdd sg13_lv_pmos w=14u l=2u ng=7 as=2.67p ad=2.66p ps=16.7u pd=16.7u
xmsensediode senseref senseref vss vss sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
xmsensemirror sense senseref vss vss sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
* holds sense low until the reference flows, so the kick always starts
xrsense sense vss vss rhigh w=0.5u l=300u b=1
* weak pull-up lowers the inverter threshold to about 0.55 V
xminvsn start sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvsp start sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhold sense start vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstart line start vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* start-up boost
* after the supply ramp the line settles on the feed's conductance, about 100 ns at ss_hot with 170 pf,
* so three more units of feed diode and sink join the feed until about 150 ns after the latch lets go,
* which takes it to about 40 to 50 ns
* the boost pair balances on its own node, so its join carries only the pair's mismatch current
xmfeedb boostfeed boostfeed vdd vdd sg13_lv_pmos w=816u l=2u ng=408 as=155.4p ad=155.1p ps=974.4u pd=971.1u
xmsinkb boostfeed boostgate vss vss sg13_lv_nmos w=144u l=2u ng=72 as=27.5p ad=27.4p ps=172u pd=171.4u
* joined to feed, not to the line, so the open join's leakage lands on the diode's low impedance
xmjoinn boostfeed join feed vss sg13_lv_nmos w=200u l=0.13u ng=100 as=38p ad=38p ps=238u pd=238u
xmjoinp boostfeed join_n feed vdd sg13_lv_pmos w=200u l=0.13u ng=100 as=38p ad=38p ps=238u pd=238u
* a second bypass, twice as wide as the first, because the first's resistance alone would set the boosted settling
xmbyp2n feed join line vss sg13_lv_nmos w=160u l=0.13u ng=80 as=30.4p ad=30.4p ps=190.4u pd=190.4u
xmbyp2p feed join_n line vdd sg13_lv_pmos w=160u l=0.13u ng=80 as=30.4p ad=30.4p ps=190.4u pd=190.4u
* the boost sink's gate follows copy while boostgate_on is high and is held at vss after
xmbgaten copy boostgate_on boostgate vss sg13_lv_nmos w=10u l=0.13u ng=5 as=1.9p ad=1.9p ps=11.9u pd=11.9u
xmbgatep copy boostgate_off boostgate vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=3.8p ad=3.8p ps=23.8u pd=23.8u
xmbgateclamp boostgate boostgate_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost timer
* held empty while the start-up latch pulls, then charged from a 2.3 ua copy of the reference,
* and never emptied again, so code edges do not restart the boost
xmbtimer btimer ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbtimer btimer vss cap_cmim w=19u l=19u
xmbtreset btimer start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbinvn boost btimer vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbinvp boost btimer vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbinv2n boost_n boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbinv2p boost_n boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the boost sink turns on with boost and off about 20 ns after the joins have opened,
* so the boost pair never pushes its node's charge into feed
xrbdelay boost bslow vss rppd w=0.5u l=80u
xmbfast bslow boost_n boost vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbdelay bslow vss cap_cmim w=20u l=20u
xmbgn1 boostgate_off bslow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbgp1 boostgate_off bslow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbgn2 boostgate_on boostgate_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbgp2 boostgate_on boostgate_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* join and second bypass close only while both boost and the boost sink are on,
* so a supply dip that pulls btimer down without restarting the latch never joins a diode with no sink
xmjnandn1 join_n boost jnand vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
xmjnandn2 jnand boostgate_on vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
xmjnandp1 join_n boost vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
xmjnandp2 join_n boostgate_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
xmjinvn join join_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmjinvp join join_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u

* vtop decoupling, 5.5 pF
xctop1 vtop vss cap_cmim w=35u l=35u
xctop2 vtop vss cap_cmim w=35u l=35u
xctop3 vtop vss cap_cmim w=35u l=35u

* supply decoupling, 11.6 pF
xcdd1 vdd vss cap_cmim w=44u l=44u
xcdd2 vdd vss cap_cmim w=44u l=44u
xcdd3 vdd vss cap_cmim w=44u l=44u
xcdd4 vdd vss cap_cmim w=44u l=44u
.ends oralo_bias

* one code bit: buffered levels, and a pulse on either edge that empties the one-shot's timer
.subckt oralo_bias_edge code code_p code_n timer vdd vss
xminvn code_n code vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminvp code_n code vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbufn code_p code_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbufp code_p code_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay
xrdelay code_n slow vss rppd w=0.5u l=80u
xcdelay slow vss cap_cmim w=10u l=10u
xmlaten late slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlatep late slow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlatenn late_n late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlatenp late_n late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rising edge: code high, delayed copy still low
xmrise1 timer code_p rise vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
xmrise2 rise late_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
* falling edge
xmfall1 timer code_n fall vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
xmfall2 fall late vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
.ends oralo_bias_edge
