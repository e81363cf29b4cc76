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
vinp, vinn  input     differential input, common mode 0.55 V, sampled on 2 pF a side during P1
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

The characteristics of the whole converter below hold for an input source of 1 kOhm a side. Every
one of them was taken with vrefp, vrefn and vcm each driven through 100 Ohm with 100 pF off chip.

Operation
---------

A conversion is four sampling periods (P1 to P4) and ten bit cycles of four steps (S1 to S4), 44
periods of the 440 kHz clock. The input is sampled on C4 and its replica in P1, the first decision
is taken at the start of P4, and each bit cycle forms V(k+1) = 2 V(k) - b(k) Vref and decides
b(k+1). The word of a conversion appears at the rising edge that starts the next conversion's P1,
with valid high for that period. The ideal code of a DC input is vin/LSB + 511.5, with LSB =
1 V/1024. An input beyond full scale gives 1023 or 0, and the next conversion is unaffected.

The sequencer waits in P1 while start is low and starts a conversion at the first rising edge that
finds start high, so start held high converts back to back. rst_n is asynchronous and returns the
sequencer to P1 with every phase at its P1 level and dout at zero. The main OTA's CMFB banks swap
every clock period from reset, also while idle, so a conversion started an odd number of periods
after reset begins with the other bank sensing. Every converter bench holds start high from reset.
One conversion of +0.45 V at tt started a period late (``signoff sim`` with the conversion deck and
start delayed, this page's commit) gave the same code, 973.

.. image:: img/timing.png

The diagram is drawn from the switch table (``doc/plots.py``) for a made-up set of decisions. Each
phase reaches its switches through a phase driver that turns off within 2 ns of the clock edge and
on after a 20 ns dead time, so the figure shows the sequencer's outputs, not the switch gates.

Characteristics
---------------

Figures are from run M, the whole CI run on a clean clone of commit 6baea58, unless a row says
otherwise. "Model" is the converter model, fed by block simulations at the same corner.

============================================== ========== ======== ======== ======== ========= =====
parameter                                      limit      tt       ss_cold  ff_hot   source    run
============================================== ========== ======== ======== ======== ========= =====
resolution                                     10 bits
conversion rate (440 kHz clock, 44 periods)    10 kS/s
code error, DC inputs from -0.45 to +0.45 V    2 LSB      0.7      0.9      0.7      extracted M
code error after a +0.6 V overrange            2 LSB      0.7                        extracted M
code error of +-0.6 mV after full scale        0.5 LSB    0.114    0.114    0.114    extracted O
code error of +-2.75 mV, three back to back    2 LSB      0.316    0.316    0.316    extracted O
model code against transistor code, DC inputs  1 LSB      1        1        1        model     M
SNDR, -1 dBFS sine, worst of 20 draws          56 dB      56.84    57.85    55.87    model     M
analog supply power at 10 kS/s                 40 uW      26.96                      extracted M
residue error, worst of 40 samples             0.5 mV     0.216    0.209    0.284    extracted M
comparator offset, worst of 40 samples         0.4 mV     0.133    0.195    0.133    schematic O
comparator memory, worst of 40 samples         0.1 mV     0        0        0        schematic O
main OTA phase margin                          60 deg     90.8     97.3     89.2     schematic M
hold OTA phase margin                          60 deg     87.2     88.1     86.9     schematic M
common-mode loop margin, least of both OTAs    45 deg     82.8     68.6     83.0     schematic M
start-up after the supply reaches 90%          100 us     9.1      9.1      9.1      extracted M
sequencer setup slack, slow/fast, 5% derate    0 ns       2.33                       routed    M
sequencer hold slack, slow/fast, 5% derate     0 ns       0.205                      routed    M
============================================== ========== ======== ======== ======== ========= =====

Rows marked O are from run O, ``signoff sim`` of the comparator, small_dc and small_inputs benches
at the three corners on commit 8a15dc7. The comparator's offset is the larger of its two trip
points in the converter's phase pattern, one right after a comparison of +0.5 V and one right after
-0.5 V, and its memory is half their difference. The code error of +-2.75 mV is the worse of the
second and third of three conversions from power-up. Run P, the whole CI run on a clean clone of
commit 950690a, gave the same figures for these rows.

The residue error at ss_cold is the worst of 37 samples: 3 of the 40 runs stopped with a time
step too small, so the row has no figure there and stands on the pending list. The SNDR misses its
limit at ff_hot (Model SNDR short at ff_hot). The model's codes for the DC inputs are within 1 LSB
of the transistor codes, at the limit.

The reference charge is drawn from the bench reference and is not part of the power figure.

Area
----

The residue stage is drawn. The other blocks are not, so their area is given as device area (gate
W L of every MOS and the kit's resistors) and cap_cmim area from their schematics, from
``python3 doc/areas.py`` at commit 34fd356. The routed sequencer's figures are from the flow bench
of run M.

=========================================== ============ ========== ==========================
block                                       device um2   MIM um2    layout
=========================================== ============ ========== ==========================
residue stage (main OTA, residue network)   287          13,363     338.3 x 329.2 um drawn
hold OTA                                    196          256
hold network                                29           8,520
comparator (preamp, latch)                  118          1,984
bias network                                1,877        3,277
phase drivers (40)                          308          0
sequencer, routed                           3,881                   150 x 150 um die
=========================================== ============ ========== ==========================

Moving the technique to sg13_lv at 1.2 V
----------------------------------------

The error-cancelling converter of "Efficient error-cancelling algorithmic ADC" (Zheng, Min, Moon and
Temes; the multiply-by-two by differential recharging in section 3, predictive correlated double
sampling in section 4) was planned for a 1.8 V, 0.18 um double-poly process. Bringing it to sg13_lv devices at 1.08 to 1.32 V with cap_cmim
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

``make plots`` runs the conversion bench (vin = 0.2 V), ``ota_dc`` and the model bench at tt, then
``doc/plots.py``. The plots below were made that way during this work, from runs on the first
layout round of the residue stage (conversion and ``ota_dc`` before commit 082e486, the model
bench at commit c303906), except the layout picture, which is the second round. They have not been
made again on the second round.

.. image:: img/conversion_tt.png

A transistor conversion of vin = 0.2 V at tt from power-up, residue stage extracted: the main and
hold OTA outputs (differential) and the comparator output. The word (717) appears with valid at
the end.

.. image:: img/spectrum.png

The model's spectrum of the -1 dBFS sine in its worst mismatch draw at tt, with every noise source
of the model. The noise figures behind it are estimates from .noise.

.. image:: img/linearity.png

Transfer, DNL and INL of a ramp of 64 inputs a code through the same draw, without noise (model).

.. image:: img/power.png

Analog power by block at tt. The OTAs and the bias are their idle supply currents from ``ota_dc``
(schematic). The comparator and the phase drivers are the rest of what the transistor conversion
draws over its 44 periods.

.. image:: img/residue_stage.png

The drawn residue stage after its second layout round (``make layout``).
