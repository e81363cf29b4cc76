* CMOS switch for nodes between 0.30 and 0.80 V
.subckt tgate a b ph phb vdda vssa
XMN a ph b vssa sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ with XMP, 16 kOhm worst (0.55 V) at ss_cold; 1u devices scale badly (narrow-width threshold)
XMP a phb b vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ with XMN, 16 kOhm worst (0.55 V) at ss_cold
.ends
