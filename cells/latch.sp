* regenerative latch with held output
.subckt latch vdda vssa inp inn lat q
* strongARM core
* The tail is weak so that the input pair integrates for about 4 ns before the latch regenerates.
* With a strong tail the latch went from reset to decided within one 0.5 ns step of the converter
* benches at reltol=1e-3, and the decision then did not follow a 20 mV input.
XMT tail lat vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel limits the tail current and stretches the integration
XM1 x1 inp tail vssa sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ area for about 1.4 mV offset sigma
XM2 x2 inn tail vssa sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XM1
XM3 o1 o2 x1 vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ area keeps the regenerating pair below 2 mV of offset
XM4 o2 o1 x2 vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XM3
XM5 o1 o2 vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XM3
XM6 o2 o1 vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XM5

* reset while lat is low
XMR1 o1 lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets within nanoseconds, little load
XMR2 o2 lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMR1
XMR3 x1 lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMR1
XMR4 x2 lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMR1

* equal input buffers
* The set-reset latch hangs on o1 and o2 only through these inverters. Its own gates would load
* the two sides unequally depending on the held state and give the latch a memory of a few mV.
XMI1 s o1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on o1
XMI2 s o1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.88u pd=0.88u $ small load on o1
XMI3 r o2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMI1
XMI4 r o2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.88u pd=0.88u $ matches XMI2

* NOR set-reset latch
XMS1 sp1 r vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the width
XMS2 sq sqb sp1 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the width
XMS3 sq r vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.88u pd=0.88u $ minimum logic
XMS4 sq sqb vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.88u pd=0.88u $ minimum logic
XMS5 sp2 s vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the width
XMS6 sqb sq sp2 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the width
XMS7 sqb s vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.88u pd=0.88u $ minimum logic
XMS8 sqb sq vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.88u pd=0.88u $ minimum logic

* output buffer
XMO1 q sqb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the sequencer input and wiring
XMO2 q sqb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the sequencer input and wiring

cw_tail tail vssa 2f
cw_x1 x1 vssa 1f
cw_x2 x2 vssa 1f
cw_o1 o1 vssa 2f
cw_o2 o2 vssa 2f
cw_s s vssa 1f
cw_r r vssa 1f
cw_sp1 sp1 vssa 1f
cw_sp2 sp2 vssa 1f
cw_sq sq vssa 2f
cw_sqb sqb vssa 2f
cw_q q vssa 3f
.ends
