* Bench reference and clock shared by the converter benches
.param period=2.2727u

* bench reference through 100 Ohm, with 100 pF off chip
Vrefp refp_src 0 0.80
Rrefp refp_src vrefp 100
Crefp vrefp 0 100p
Vrefn refn_src 0 0.30
Rrefn refn_src vrefn 100
Crefn vrefn 0 100p
Vcm cm_src 0 0.55
Rcm cm_src vcm 100
Ccm vcm 0 100p

* clock with 200 ps edges through 1 kOhm, rising at every multiple of the period
Vclk clk_src 0 pulse(0 {dvdd} 0 200p 200p {period/2 - 200p} {period})
Rclk clk_src clk 1k
Cclk clk 0 20f

* simulator step marks
* This source drives nothing. Its corners are breakpoints that restart ngspice's time step short
* just before and through the phase drivers' turn-on, 20 ns after each rising clock edge. Entering
* the turn-on with a long step, ngspice stopped with a time step too small in 2 of 42 runs.
Vmark mark 0 pwl(0 0 14n 0 15n 1 17n 1 18n 0 20n 0 21n 1 23n 1 24n 0 {period} 0) r=0
Rmark mark 0 1meg
