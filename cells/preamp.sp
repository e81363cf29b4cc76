* comparator preamplifier
.subckt preamp vdda vssa inp inn outp outn vcm vbcmp
* input pair and tail
XMP1 outn inp tail vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion for gm, gate kept small against the input capacitors
XMP2 outp inn tail vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMP1
XMT tail pbias vdda vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four times XMD, 1 uA tail

* Miller cancellation
XMX1 outp inp outp vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two overlaps of half width match the gate-drain overlap of XMP1
XMX2 outn inn outn vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMX1

* bias
XMB pbias vbcmp vssa vssa sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half a unit device, 0.25 uA from vbcmp
XMD pbias pbias vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror reference for the tails

* loads
XMN1 outn ncm vssa vssa sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel sets the 40 dB output resistance
XMN2 outp ncm vssa vssa sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMN1

* common-mode feedback
XMC1 vssa outp tailc1 vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ senses outp against vcm
XMC2 ncm vcm tailc1 vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMC1
XMC3 vssa outn tailc2 vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ senses outn against vcm
XMC4 ncm vcm tailc2 vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMC3
XMTC1 tailc1 pbias vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMD, 0.25 uA
XMTC2 tailc2 pbias vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMD, 0.25 uA
XMND ncm ncm vssa vssa sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of a load, so loads carry twice its 0.25 uA

cw_outp outp vssa 3f
cw_outn outn vssa 3f
cw_tail tail vssa 2f
cw_ncm ncm vssa 2f
cw_pbias pbias vssa 2f
cw_tailc1 tailc1 vssa 1f
cw_tailc2 tailc2 vssa 1f
.ends
