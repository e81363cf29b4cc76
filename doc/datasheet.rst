Jalcyc datasheet
================

Jalcyc is a 10-bit, 10 kS/s fully differential algorithmic ADC for the supervisor of a
power-management chip on IHP SG13G2. It takes a +-0.5 V differential input around 0.55 V, a bench
reference (vrefp 0.80 V, vrefn 0.30 V, vcm 0.55 V), a 1 uA bias current and a 440 kHz clock, and
gives an offset-binary word every 44 clock periods. Nothing is trimmed.

Every figure on this page names the run that made it and its source. "Extracted" simulates the
residue stage (main OTA, CMFB, capacitors and switches) from its layout, with the other blocks on
their schematics.

Pins
----

=========== ========= =========================================================
pin         direction function
=========== ========= =========================================================
vdda, vssa  supply    analog supply, 1.08 to 1.32 V, and ground
dvdd, dvss  supply    supply of the sequencer and its logic levels (equal to vdda)
vinp, vinn  input     differential input, common mode 0.55 V
vrefp       input     0.80 V reference
vrefn       input     0.30 V reference
vcm         input     0.55 V output common mode
ibias       input     1 uA bias current, sunk by the converter
clk         input     440 kHz clock, rising edge active
rst_n       input     asynchronous reset, active low
start       input     converts while high, back to back
dout[9:0]   output    conversion word, offset binary, dout9 is b1
valid       output    high for one clock period when dout changes
=========== ========= =========================================================

Operation
---------

A conversion is four sampling periods (P1 to P4) and ten bit cycles of four steps. The input is
sampled in P1, the first decision is taken at the start of P4, and each bit cycle forms
V(k+1) = 2 V(k) - b(k) Vref and decides b(k+1). The word of a conversion appears at the rising
edge that starts the next conversion's P1, with valid high for that period. The ideal code of a DC
input is vin/LSB + 511.5, with LSB = 1 V/1024. An input beyond full scale gives 1023 or 0, and the
next conversion is unaffected.

Characteristics
---------------

Figures are from run J (the whole CI run on a clean clone of commit b79e24d).

============================================== ========== ======== ======== ======== ========= =====
parameter                                      limit      tt       ss_cold  ff_hot   source    run
============================================== ========== ======== ======== ======== ========= =====
resolution                                     10 bits
conversion rate (440 kHz clock, 44 periods)    10 kS/s
code error, DC inputs from -0.45 to +0.45 V    2 LSB      0.7      0.7      0.7      extracted J
code error after a +0.6 V overrange            2 LSB      0.7                        extracted J
code error of +-0.6 mV after full scale        0.5 LSB    0.114    0.114    0.114    extracted J
analog supply power at 10 kS/s                 40 uW      26.96                      extracted J
residue error, worst of 40 samples             0.5 mV     0.672    0.606    0.629    extracted J
comparator offset, worst of 40 samples         0.4 mV     0.133    0.227    0.117    schematic J
main OTA phase margin                          60 deg     90.8     97.3     89.2     schematic J
hold OTA phase margin                          60 deg     87.2     88.1     86.9     schematic J
common-mode loop margin, least of both OTAs    45 deg     82.8     68.6     83.0     schematic J
start-up after the supply reaches 90%          100 us     9.1      9.1      9.1      extracted J
============================================== ========== ======== ======== ======== ========= =====

The residue error misses its limit on the drawn stage at every corner. The wiring makes the
recharge about 0.07% high, and couplings from the main OTA's input to the replica top plates let
the OTA's offset through predictive CDS (Wiring budget of the residue stage). The code errors of
the same stage stay within 0.7 LSB at every corner.

The reference charge is drawn from the bench reference and is not part of the power figure.

Moving the technique to sg13_lv at 1.2 V
----------------------------------------

The error-cancelling converter of "Efficient error-cancelling algorithmic ADC" was planned for a
1.8 V, 0.18 um double-poly process. Bringing it to sg13_lv devices at 1.08 to 1.32 V with cap_cmim
capacitors changed the following.

- Common modes. The OTAs have PMOS input pairs, which need an input common mode at or below
  0.40 V at ss, 1.08 V, -40 C. The summing nodes therefore sit at vcmi (0.30 V, buffered in the
  bias network) while the outputs sit at vcm (0.55 V). No PMOS-input OTA is put in unity gain,
  because that would pull its input to 0.55 V.
- Hold amplifier. The paper's hold amplifier is reset in unity gain. Here the hold OTA flips C3,
  sampled with its top plate on vcmi, with C_he in series, and predicts its next output through
  C_hp. Its input common mode is defined once a conversion by a reset in P1.
- Predictive CDS. The replicas C2_pre and C4_pre let the prediction inject the reference without
  disturbing C2, and C_me stays in series from S2 through S4 because S4 is a second full charge
  transfer. Both were found in review, see the design review table.
- OTA gain. The sg13_lv NMOS has an intrinsic gain of only 20 to 48, so the folded cascodes have
  gain-boosted NMOS cascodes to reach 60 dB over +-0.25 V a side at 1.08 V. Their fold nodes sink
  more current than the tail, so a slew never cuts a cascode off, and the boosters are clamped,
  because a booster that reaches ground takes over 100 ns to recover.
- Switches. At ss, 1.08 V, -40 C a minimum switch barely conducts at mid-rail. Every switch on a
  0.30 to 0.80 V node is a 6/0.13 um CMOS pair (15.7 kOhm worst there). Nodes near vcmi use a
  0.5/0.13 um NMOS, small for its charge.
- Capacitors. cap_cmim has no bottom-plate parasitic of note, so bottom-plate sampling is kept for
  charge injection only. Capacitors are built from 0.25 pF units so that they can be matched and
  drawn, and C_me and C_he are 4 pF for kT/C noise.
- Speed and power. The converter runs at 10 kS/s, not 100 kS/s, so the OTAs can run in weak
  inversion at a few microamps. The S1 prediction settles through a feedback factor of 1/7 and set
  the main OTA's load, which is why C_hp samples in S2 only.

Plots
-----

.. image:: img/conversion_tt.png

A conversion of vin = 0.2 V at tt from power-up: the main and hold OTA outputs (differential) and
the comparator output, from ``make plots`` (one run of the conversion bench at commit 76dd980,
residue stage extracted). The word (717) appears with valid at the end.
