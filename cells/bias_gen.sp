* Bias network fed by a 1 uA bench current
.subckt bias_gen vdda vssa ibias vbp vbpc vbn vbnc vbcmp vcmi
* Contract: 1 uA flows into ibias, a unit PMOS (w=2u l=2u) on vbp sources 0.5 uA, a unit NMOS (w=1u l=2u) on vbn or vbcmp sinks 0.5 uA, vbnc and vbpc keep a unit at least 0.1 V above its Vdsat under a 0.5 uA cascode of w=8u l=2u (NMOS) or w=8u l=0.5u (PMOS), vcmi is 0.30 V (0.27 to 0.33 V), buffered, with 3 pF on it.

* input diode
* XMIC stacks a diode on top so XMB1 below XMB1C sees the same Vds as the input units, since the
* NMOS output conductance is too poor to mirror across different Vds. Taking the XMB1C gate from
* ibias rather than vbnc also avoids a zero-current state at power-up.
XMIC1 ibias ibias ni vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit size, same density as XMB1C
XMIC2 ibias ibias ni vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second half of the stacked diode
XMI1 ni ni vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, 0.5 uA of the bench current
XMI2 ni ni vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, the other 0.5 uA
XRN ni vbn vssa rhigh w=0.5e-6 l=20e-6 b=0 $ isolates vbn from the diode, carries no current
XCN1 vbn vssa cap_cmim w=12.8u l=12.8u $ holds vbn while the CMFB banks refresh onto it
XCN2 vbn vssa cap_cmim w=12.8u l=12.8u $ as XCN1

* vbp branch
XMB1 nb1 vbn vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink, 0.5 uA
XMB1C vbp ibias nb1 vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies XMIC, so XMB1 sits at the Vds of XMI1
XMPD vbp vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit diode
XCP1 vbp vdda cap_cmim w=12.8u l=12.8u $ keeps supply steps and gate kickback off vbp

* comparator branch
XMB2 nb2 vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMB2C vbcmp_d vbpc nb2 vdda sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ the contract's PMOS cascode, so XMB2 shows the vbpc margin
XMCD vbcmp_d vbcmp_d vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit diode
XRC vbcmp_d vbcmp vssa rhigh w=0.5e-6 l=20e-6 b=0 $ keeps comparator kickback off the diode
XCC1 vbcmp vssa cap_cmim w=12.8u l=12.8u $ decoupling at the comparator pin

* NMOS cascode gate
* XMNB runs in triode under XMNT (gates tied), which puts a few thermal voltages across it. That
* tracks the Vdsat of the weak-inversion sinks over temperature, unlike a plain long diode.
XMB3 vbnc vbp vdda vdda sg13_lv_pmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a third of a unit, 0.17 uA
XMNT vbnc vbnc nx vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, near weak inversion like the OTA cascodes
XMNB nx vbnc vssa vssa sg13_lv_nmos w=0.5u l=38u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, in triode, sets the drop at nx

* PMOS cascode gate, built the same way
XMB4 vbpc vbn vssa vssa sg13_lv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a third of a unit, 0.17 uA
XMPT vbpc vbpc px vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, near weak inversion like the OTA cascodes
XMPB px vbpc vdda vdda sg13_lv_pmos w=0.5u l=7u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, in triode, sets the drop at px

* vcmi
* The divider mixes vdda with a unit Vgs (taken at ni). vdda falls at ss_cold while Vgs rises,
* so the weights 17:12:6 hold vcmi within a few mV of 0.30 V at all three corners.
XRA1 vdda ra1 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA2 ra1 ra2 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA3 ra2 ra3 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA4 ra3 ra4 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA5 ra4 ra5 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA6 ra5 ra6 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA7 ra6 ra7 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA8 ra7 ra8 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA9 ra8 ra9 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA10 ra9 ra10 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA11 ra10 ra11 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA12 ra11 ra12 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA13 ra12 ra13 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA14 ra13 ra14 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA15 ra14 ra15 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA16 ra15 ra16 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRA17 ra16 vcmi_ref vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB1 ni rb1 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB2 rb1 rb2 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB3 rb2 rb3 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB4 rb3 rb4 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB5 rb4 rb5 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB6 rb5 rb6 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB7 rb6 rb7 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB8 rb7 rb8 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB9 rb8 rb9 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB10 rb9 rb10 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB11 rb10 rb11 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRB12 rb11 vcmi_ref vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRC1 vcmi_ref rc1 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRC2 rc1 rc2 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRC3 rc2 rc3 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRC4 rc3 rc4 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRC5 rc4 rc5 vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XRC6 rc5 vssa vssa rhigh w=0.5e-6 l=100e-6 b=0 $ unit of the divider
XCM1 vcmi_ref vssa cap_cmim w=12.8u l=12.8u $ filters the divider, four units on vcmi_ref
XCM2 vcmi_ref vssa cap_cmim w=12.8u l=12.8u $ divider filter unit
XCM3 vcmi_ref vssa cap_cmim w=12.8u l=12.8u $ divider filter unit
XCM4 vcmi_ref vssa cap_cmim w=12.8u l=12.8u $ divider filter unit
XCM5 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit, twelve on vcmi (3 pF) for the top-plate charge
XCM6 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM7 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM8 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM9 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM10 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM11 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM12 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM13 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM14 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM15 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit
XCM16 vcmi vssa cap_cmim w=12.8u l=12.8u $ decoupling unit

* vcmi buffer
* The divider is about 1 MOhm, so the top-plate charge of every period moved it by tens of mV at
* ff_hot. A PMOS-input follower (input common mode 0.3 V, well inside its range) takes the load.
XMVT nvt vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit tail, 0.5 uA
XMVA nvd vcmi_ref nvt vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input, long enough for a few mV of offset
XMVB vcmi vcmi nvt vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ feedback side, same as XMVA
XMVD nvd nvd vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror diode, unit
XMVE vcmi nvd vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror output, 0.3 V keeps it saturated
cw_nvt nvt vssa 2f
cw_nvd nvd vssa 2f

* wire loads
cw_nb1 nb1 vssa 2f
cw_ni ni vssa 2f
cw_nx nx vssa 1f
cw_px px vssa 1f
cw_nb2 nb2 vssa 2f
cw_vbcmp_d vbcmp_d vssa 2f
cw_ra1 ra1 vssa 1f
cw_ra2 ra2 vssa 1f
cw_ra3 ra3 vssa 1f
cw_ra4 ra4 vssa 1f
cw_ra5 ra5 vssa 1f
cw_ra6 ra6 vssa 1f
cw_ra7 ra7 vssa 1f
cw_ra8 ra8 vssa 1f
cw_ra9 ra9 vssa 1f
cw_ra10 ra10 vssa 1f
cw_ra11 ra11 vssa 1f
cw_ra12 ra12 vssa 1f
cw_ra13 ra13 vssa 1f
cw_ra14 ra14 vssa 1f
cw_ra15 ra15 vssa 1f
cw_ra16 ra16 vssa 1f
cw_rb1 rb1 vssa 1f
cw_rb2 rb2 vssa 1f
cw_rb3 rb3 vssa 1f
cw_rb4 rb4 vssa 1f
cw_rb5 rb5 vssa 1f
cw_rb6 rb6 vssa 1f
cw_rb7 rb7 vssa 1f
cw_rb8 rb8 vssa 1f
cw_rb9 rb9 vssa 1f
cw_rb10 rb10 vssa 1f
cw_rb11 rb11 vssa 1f
cw_rc1 rc1 vssa 1f
cw_rc2 rc2 vssa 1f
cw_rc3 rc3 vssa 1f
cw_rc4 rc4 vssa 1f
cw_rc5 rc5 vssa 1f
.ends
