startup
* Supply ramp to the corner's level in 10 us with the clock and bench current applied; reset is
* released 3 us after the ramp ends.
.include cells/jalcyc.sp
.param period=2.2727u

* supplies ramped together
Vdda vdda 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Ibias vdda ibias 1u

* bench reference through 100 Ohm
Vrefp refp_src 0 0.80
Rrefp refp_src vrefp 100
Crefp vrefp 0 100p
Vrefn refn_src 0 0.30
Rrefn refn_src vrefn 100
Crefn vrefn 0 100p
Vcm cm_src 0 0.55
Rcm cm_src vcm 100
Ccm vcm 0 100p

* clock, reset and start through 1 kOhm
Vclk clk_src 0 pulse(0 {dvdd} 0 200p 200p {period/2 - 200p} {period})
Rclk clk_src clk 1k
Cclk clk 0 20f
Vrst rst_src 0 pwl(0 0 13u 0 13.0002u {dvdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 20f
Vstart start_src 0 {dvdd}
Rstart start_src start 1k
Cstart start 0 20f

* mid-scale input
Vinp inp_src 0 0.55
Rinp inp_src vinp 1k
Vinn inn_src 0 0.55
Rinn inn_src vinn 1k

XDUT vdda 0 dvdd 0 vinp vinn vrefp vrefn vcm ibias clk rst_n start
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid jalcyc
Cvalid valid 0 10f

.control
set num_threads=1
save v(vdda) v(clk) v(xdut.outp) v(xdut.outn) v(xdut.hop) v(xdut.hon) v(vcm)
tran 10n 150u 0 20n uic
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(vdda) v(clk) v(xdut.outp) v(xdut.outn) v(xdut.hop) v(xdut.hon) v(vcm)
.endc
.end
