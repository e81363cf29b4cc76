small_dc
* Three conversions of one small DC input, back to back from power-up, as a supervisor converts a
* steady rail. Each conversion after the first starts from the residues of the one before.
.include cells/jalcyc.sp
.param vin=2.75m

.include benches/fixture.sp

* supplies ramped in 1 us, and the 1 uA bench current. Runs start from zero charge (uic), since
* the OTA inputs and capacitor plates of a switched-capacitor circuit have no DC operating point.
Vdda vdda 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})
Ibias vdda ibias 1u

* differential input through 1 kOhm a side
Vinp inp_src 0 {0.55 + vin/2}
Rinp inp_src vinp 1k
Vinn inn_src 0 {0.55 - vin/2}
Rinn inn_src vinn 1k

* reset and start through 1 kOhm
Vrst rst_src 0 pwl(0 0 {period/2} 0 {period/2 + 200p} {dvdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 20f
Vstart start_src 0 {dvdd}
Rstart start_src start 1k
Cstart start 0 20f

XDUT vdda 0 dvdd 0 vinp vinn vrefp vrefn vcm ibias clk rst_n start
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid jalcyc

* output word load
Cd9 dout9 0 10f
Cd8 dout8 0 10f
Cd7 dout7 0 10f
Cd6 dout6 0 10f
Cd5 dout5 0 10f
Cd4 dout4 0 10f
Cd3 dout3 0 10f
Cd2 dout2 0 10f
Cd1 dout1 0 10f
Cd0 dout0 0 10f
Cvalid valid 0 10f

.control
set num_threads=1
save v(clk) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.q) v(xdut.xctrl.s_lat) v(xdut.outp) v(xdut.outn)
tran 10n 302.5u 0 20n uic
set wr_vecnames
set wr_singlescale
wrdata small_dc.txt v(clk) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.q) v(xdut.xctrl.s_lat) v(xdut.outp) v(xdut.outn)
.endc
.end
