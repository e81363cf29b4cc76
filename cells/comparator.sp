* auto-zeroed comparator
.subckt comparator vdda vssa inp inn vcm vbcmp az azb trk trkb lat latb q
* input switches
XTPN inp trk lp vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size limits the charge mismatch left on lp at trk off
XTPP inp trkb lp vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XTPN, cancels part of its charge
XTNN inn trk ln vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XTPN
XTNP inn trkb ln vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XTPP

* reference switches
XVPN lp azl vcm vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size, tracks XTPN
XVPP lp azlb vcm vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XVPN
XVNN ln azl vcm vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XVPN
XVNP ln azlb vcm vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XVPP

* input capacitors
XCP1 gp lp cap_cmim w=5.8u l=5.8u $ three 0.05 pF units, 0.15 pF sets the charge injection error against the input load
XCP2 gp lp cap_cmim w=5.8u l=5.8u $ unit 2 of XCP1
XCP3 gp lp cap_cmim w=5.8u l=5.8u $ unit 3 of XCP1
XCN1 gn ln cap_cmim w=5.8u l=5.8u $ matches XCP1
XCN2 gn ln cap_cmim w=5.8u l=5.8u $ unit 2 of XCN1
XCN3 gn ln cap_cmim w=5.8u l=5.8u $ unit 3 of XCN1

* auto-zero feedback
XAPN gp az outn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small for charge mismatch, the compensation caps keep the loop stable with its resistance
XAPP gp azb outn vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XAPN, cancels part of its charge
XANN gn az outp vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XAPN
XANP gn azb outp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XAPP

* auto-zero loop compensation
* The caps load the preamp outputs only while az is high. They slow the loop below the pole of the
* feedback switch and the gate node, and are off during track so the preamp keeps its speed.
XKPN outp az kp vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only needs to settle 1 pF within the auto-zero phase
XKPP outp azb kp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XKPN
XKNN outn az kn vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XKPN
XKNP outn azb kn vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XKPP
XCKP1 kp vssa cap_cmim w=12.8u l=12.8u $ four 0.25 pF units put the loop crossover below the switch pole at ss_cold
XCKP2 kp vssa cap_cmim w=12.8u l=12.8u $ unit 2 of XCKP1
XCKP3 kp vssa cap_cmim w=12.8u l=12.8u $ unit 3 of XCKP1
XCKP4 kp vssa cap_cmim w=12.8u l=12.8u $ unit 4 of XCKP1
XCKN1 kn vssa cap_cmim w=12.8u l=12.8u $ matches XCKP1
XCKN2 kn vssa cap_cmim w=12.8u l=12.8u $ unit 2 of XCKN1
XCKN3 kn vssa cap_cmim w=12.8u l=12.8u $ unit 3 of XCKN1
XCKN4 kn vssa cap_cmim w=12.8u l=12.8u $ unit 4 of XCKN1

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
