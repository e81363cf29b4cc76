* NMOS switch for nodes near vcmi
.subckt nswitch a b ph vssa
XMN a ph b vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 12 kOhm at 0.35 V at ss_cold, small for charge injection; 0.4u leaves little margin for mismatch
.ends
