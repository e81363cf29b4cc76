startup
* Supply ramp to the corner's level in 10 us with the clock and bench current applied; reset is
* released 3 us after the ramp ends. The run stops at 50 us, so both output common modes must
* settle and then hold for the last 15 us or more. A slower start-up reads as a failure, never as
* a figure.
.include cells/jalcyc.sp
.include benches/fixture.sp

* supplies ramped together
Vdda vdda 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Ibias vdda ibias 1u

* reset and start through 1 kOhm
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
tran 10n 50u 0 20n uic
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(vdda) v(clk) v(xdut.outp) v(xdut.outn) v(xdut.hop) v(xdut.hon) v(vcm)
.endc
.end
