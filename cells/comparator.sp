* auto-zeroed comparator
.subckt comparator vdda vssa inp inn vcm vbcmp az azb trk trkb lat latb q
* input switches
XTPN inp trk lp vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives lp to the input early in track; at 0.15u the reference switches' charge lingered and gave up to 0.9 mV of offset at ss_cold
XTPP inp trkb lp vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XTPN, cancels part of its charge
XTNN inn trk ln vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XTPN
XTNP inn trkb ln vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XTPP

* reference switches
* Their charge at turn-off lands on lp and ln while gp and gn already float. Track then drives the
* plates to the input, and must do so early, because the preamp integrates whatever that charge
* leaves on its gates until the latch decides.
XVPN lp azl vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ returns lp to vcm within the two auto-zero periods at ss_cold, which 0.15u did not
XVPP lp azlb vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pairs with XVPN at mid-rail
XVNN ln azl vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XVPN
XVNP ln azlb vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XVPP

* input capacitors
* In track each capacitor is in series with the preamp gate (about 70 fF), so going from 0.15 to
* 0.6 pF raises the load on the main OTA only from about 38 to 46 fF a side.
XCP1 gp lp cap_cmim w=10u l=10u $ four 0.15 pF units, 90% of the input reaches the gate and switch charge is spread over 0.6 pF
XCP2 gp lp cap_cmim w=10u l=10u $ unit 2 of XCP1
XCP3 gp lp cap_cmim w=10u l=10u $ unit 3 of XCP1
XCP4 gp lp cap_cmim w=10u l=10u $ unit 4 of XCP1
XCN1 gn ln cap_cmim w=10u l=10u $ matches XCP1
XCN2 gn ln cap_cmim w=10u l=10u $ unit 2 of XCN1
XCN3 gn ln cap_cmim w=10u l=10u $ unit 3 of XCN1
XCN4 gn ln cap_cmim w=10u l=10u $ unit 4 of XCN1

* auto-zero feedback
XAPN gp az outn vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ its resistance into the input capacitors sets the auto-zero loop's settling; 0.3u left up to 1 mV on the gates after full scale at ss_cold
XAPP gp azb outn vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches XAPN, cancels part of its charge
XANN gn az outp vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches XAPN
XANP gn azb outp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches XAPP

* auto-zero loop compensation
* The switched caps load the preamp outputs only while az is high. The feedback switch's resistance
* into the input capacitors, whose plates sit on vcm, is the loop's other pole. At ss_cold it lies
* below the crossover, so the loop rings after a full-scale comparison and the switch's width sets
* how fast the ringing dies.
XKPN outp az kp vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only needs to settle 0.5 pF within the auto-zero phase
XKPP outp azb kp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XKPN
XKNN outn az kn vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XKPN
XKNP outn azb kn vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XKPP
XCKP1 kp vssa cap_cmim w=12.8u l=12.8u $ two 0.25 pF units, with the fixed caps 0.9 pF in auto-zero
XCKP2 kp vssa cap_cmim w=12.8u l=12.8u $ unit 2 of XCKP1
XCKN1 kn vssa cap_cmim w=12.8u l=12.8u $ matches XCKP1
XCKN2 kn vssa cap_cmim w=12.8u l=12.8u $ unit 2 of XCKN1

* preamp common-mode compensation
* The preamp's common-mode loop has its second pole at ncm, near 3 MHz. With only the latch on its
* outputs it crossed over at 15 MHz and oscillated in track, 0.4 V peak to peak at tt and ff_hot.
* These caps stay on the outputs in every phase.
XCOP1 outp vssa cap_cmim w=11.5u l=11.5u $ two 0.2 pF units, 55 to 60 degrees of common-mode margin in track
XCOP2 outp vssa cap_cmim w=11.5u l=11.5u $ unit 2 of XCOP1
XCON1 outn vssa cap_cmim w=11.5u l=11.5u $ matches XCOP1
XCON2 outn vssa cap_cmim w=11.5u l=11.5u $ unit 2 of XCON1

* late copy of az for the reference switches
* The reference switches must open after the feedback switches, so the input capacitors keep the
* charge set with their plates at vcm. Two slow inverters give that delay.
XDP1 azlb az vdda vdda sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channels give a few ns of delay
XDN1 azlb az vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channels give a few ns of delay
XDP2 azl azlb vdda vdda sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channels give a few ns of delay
XDN2 azl azlb vssa vssa sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channels give a few ns of delay

xpre vdda vssa gp gn outp outn vcm vbcmp preamp
xlat vdda vssa outp outn lat q latch

cw_lp lp vssa 2f
cw_ln ln vssa 2f
cw_gp gp vssa 2f
cw_gn gn vssa 2f
cw_outp outp vssa 3f
cw_outn outn vssa 3f
cw_kp kp vssa 1f
cw_kn kn vssa 1f
cw_azl azl vssa 1f
cw_azlb azlb vssa 1f
.ends
