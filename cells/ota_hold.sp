* Hold OTA: folded cascode, PMOS input, gain-boosted NMOS cascodes, switched-capacitor CMFB
.subckt ota_hold vdda vssa inp inn outp outn vcm vbp vbpc vbn vbnc cm1 cm1b cm2 cm2b

* tail
XMT1 tail vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMT2 tail vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMT3 tail vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMT4 tail vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMT5 tail vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA

* input pair
XMIP1 foldp inp tail vdda sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, gm/Id near 25
XMIP2 foldp inp tail vdda sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ second half of the inp device
XMIN1 foldn inn tail vdda sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, gm/Id near 25
XMIN2 foldn inn tail vdda sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ second half of the inn device

* folding sinks, all on the CMFB line
* Six units a side take the whole 2.5 uA tail with 0.5 uA to spare, so a slew never cuts a cascode
* off. With 2.25 uA the fold node rose in the P3 slew, the booster reached ground, and ngspice
* stopped on its recovery.
XMSP1 foldp cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSP2 foldp cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSP3 foldp cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSP4 foldp cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSP5 foldp cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSP6 foldp cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSN1 foldn cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSN2 foldn cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSN3 foldn cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSN4 foldn cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSN5 foldn cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control
XMSN6 foldn cmg vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink under CMFB control

* boosted NMOS cascodes
XMCNP outp gcp foldp vssa sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ low Vdsat at 1.75 uA, small gate load for the booster
XMCNN outn gcn foldn vssa sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XMCNP

* PMOS sources and cascodes
XMPP1 topp vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMPP2 topp vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMPP3 topp vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMPP4 topp vbp vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half unit: 1.75 uA balances six sinks against half the tail
XMPN1 topn vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMPN2 topn vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMPN3 topn vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit source, 0.5 uA
XMPN4 topn vbp vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMPP4
XMCPP outp vbpc topp vdda sg13_lv_pmos w=3.5u l=0.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ denser than the bias replica, so the sources keep about 0.18 V
XMCPN outn vbpc topn vdda sg13_lv_pmos w=3.5u l=0.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ as XMCPP

* fold reference
* The follower runs far denser than the cascode that vbnc is set for, so the fold nodes sit
* about 80 mV lower than vbnc alone would put them, which keeps 0.30 V of output in reach.
XMRF vdda vbnc fref vssa sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dense follower, puts fref near 0.17 V at tt
XMRS1 fref vbn rs1 vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three units in series, about 0.17 uA
XMRS2 rs1 vbn rs2 vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three units in series
XMRS3 rs2 vbn vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three units in series

* booster clamp level
* XMLP and XMLN hold each cascode gate near lmid while the output slews, as in the main OTA.
XMLT1 lma vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series, about 0.17 uA
XMLT2 lmb vbp lma vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series
XMLT3 limit vbp lmb vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series
XMLDT limit limit lmid vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the clamps, so they hold at lmid with the whole booster tail
XMLDB lmid lmid vssa vssa sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ double width, lmid low enough that the clamps stay off in settling

* booster, outp side
XMBPT1 bmp vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series, about 0.17 uA
XMBPT2 bnp vbp bmp vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series
XMBPT3 btp vbp bnp vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series
XMBPI gcp foldp btp vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion, small load on the fold node
XMBPR bdp fref btp vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMBPI
XMBPD bdp bdp vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror diode
XMBPO gcp bdp vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror output, inverts the fold error
XMLP vdda limit gcp vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower from limit, off above lmid

* booster, outn side
XMBNT1 bmn vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series, about 0.17 uA
XMBNT2 bnn vbp bmn vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series
XMBNT3 btn vbp bnn vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units in series
XMBNI gcn foldn btn vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion, small load on the fold node
XMBNR bdn fref btn vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMBNI
XMBND bdn bdn vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror diode
XMBNO gcn bdn vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror output, inverts the fold error
XMLN vdda limit gcn vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMLP

* CMFB bank A, senses in cm1 and is refreshed in cm2
* Bank B runs the other way round, so one bank always drives cmg and the load is the same in both phases.
* Banks are refreshed between vcm and vbn, so the outputs settle at vcm plus whatever cmg needs
* above vbn to balance the sinks (a few mV).
XCAP ta_p ba cap_cmim w=8u l=8u $ 0.1 pF, sense gain near 0.6 against the sink gates on cmg
XCAN ta_n ba cap_cmim w=8u l=8u $ as XCAP
XSAPN outp cm1 ta_p vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, so little charge lands on cmg; its pole stays above the CM crossover
XSAPP outp cm1b ta_p vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ covers the upper half of the swing
XSANN outn cm1 ta_n vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAPN
XSANP outn cm1b ta_n vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAPP
XSAG ba cm1 cmg vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ node near 0.3 V, NMOS alone is enough
XRAPN ta_p cm2 vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refresh settles in well under a period
XRAPP ta_p cm2b vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail refresh needs both devices
XRANN ta_n cm2 vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XRAPN
XRANP ta_n cm2b vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XRAPP
XRAG ba cm2 vbn vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAG

* CMFB bank B, senses in cm2 and is refreshed in cm1
XCBP tb_p bb cap_cmim w=8u l=8u $ as XCAP
XCBN tb_n bb cap_cmim w=8u l=8u $ as XCAP
XSBPN outp cm2 tb_p vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAPN
XSBPP outp cm2b tb_p vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAPP
XSBNN outn cm2 tb_n vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAPN
XSBNP outn cm2b tb_n vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAPP
XSBG bb cm2 cmg vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAG
XRBPN tb_p cm1 vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XRAPN
XRBPP tb_p cm1b vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XRAPP
XRBNN tb_n cm1 vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XRAPN
XRBNP tb_n cm1b vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XRAPP
XRBG bb cm1 vbn vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAG

* wire loads
cw_tail tail vssa 3f
cw_foldp foldp vssa 3f
cw_foldn foldn vssa 3f
cw_topp topp vssa 2f
cw_topn topn vssa 2f
cw_gcp gcp vssa 1f
cw_gcn gcn vssa 1f
cw_fref fref vssa 1f
cw_rs1 rs1 vssa 1f
cw_rs2 rs2 vssa 1f
cw_bmp bmp vssa 1f
cw_bnp bnp vssa 1f
cw_btp btp vssa 1f
cw_bdp bdp vssa 1f
cw_bmn bmn vssa 1f
cw_bnn bnn vssa 1f
cw_btn btn vssa 1f
cw_bdn bdn vssa 1f
cw_lma lma vssa 1f
cw_lmb lmb vssa 1f
cw_limit limit vssa 1f
cw_lmid lmid vssa 1f
cw_cmg cmg vssa 4f
cw_ta_p ta_p vssa 1f
cw_ta_n ta_n vssa 1f
cw_ba ba vssa 1f
cw_tb_p tb_p vssa 1f
cw_tb_n tb_n vssa 1f
cw_bb bb vssa 1f
.ends
