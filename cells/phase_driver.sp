* phase driver for top-plate switches: slow turn-on, fast turn-off
.subckt phase_driver vdda vssa in ph phb

* dead-time stage
XMP1 delay in vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets delay in about 0.1 ns for the fast turn-off
XMN1 delay in vssa vssa sg13_lv_nmos w=0.15u l=11u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak long channel, sets the 20 ns dead time
XMC1 vssa delay vssa vssa sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate capacitance that XMN1 discharges
cw_delay delay vssa 2f

* edge restore
XMP2 edge delay vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, limits crossbar current on the slow ramp
XMN2 edge delay vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, limits crossbar current on the slow ramp
cw_edge edge vssa 2f
XMP3 drive edge vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ predriver for the ph buffer
XMN3 drive edge vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ predriver for the ph buffer
cw_drive drive vssa 2f

* output buffers
XMP4 ph drive vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives 8 tgate gates plus wire (about 0.15 pF)
XMN4 ph drive vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives 8 tgate gates plus wire (about 0.15 pF)
XMP5 phb edge vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as XMP4 so ph and phb edges match
XMN5 phb edge vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMN4 so ph and phb edges match

.ends
