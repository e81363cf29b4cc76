# Jalcyc

Jalcyc is a 10-bit, 10 kS/s fully differential algorithmic (cyclic) ADC for the housekeeping
supervisor of a power-management chip on IHP SG13G2 (sg13_lv devices, 1.2 V, cap_cmim capacitors).
It converts battery, rail and die-temperature voltages over a +-0.5 V differential full scale with
under 40 uW of analog power.

One residue stage is used for every bit. Its multiply-by-two recharges the residue capacitor C1 from
V to -V through the crossed outputs of a hold amplifier, so the gain of two needs no capacitor ratio,
and predictive correlated double sampling on C_me and C_he removes the OTA offsets and most of their
finite-gain error. The technique is described in "Efficient error-cancelling algorithmic ADC"
(Zheng, Min, Moon and Temes), sections 3 and 4.

## Block diagram

```
              vrefp vrefn vcm                     ibias
                   |                                |
 vinp/vinn --> [ residue network ]<--> [ main OTA ] |   [ bias_gen ] --> vbp vbpc vbn vbnc vbcmp vcmi
                   ^      |   ^            |        |
                   |      |   +--- out ----+------> [ comparator ] --> q
                   |      v                |                              |
                   |  [ hold network ]<--> [ hold OTA ]                   |
                   |                                                      v
                   +-- 40 phases <-- [ phase drivers ] <-- [ sequencer (d_cosim) ] <-- clk rst_n start
                                                                  |
                                                           dout[9:0] valid
```

| block | file | function |
|---|---|---|
| main OTA, hold OTA | cells/ota_main.sp, cells/ota_hold.sp | folded cascode, PMOS input, gain-boosted NMOS cascodes, switched-capacitor CMFB |
| residue network | cells/residue_network.sp | C1 C2 C4, replicas C_pre C2_pre C4_pre, C_me, CMOS switches |
| hold network | cells/hold_network.sp | C3 C_hp C_he and switches |
| comparator | cells/comparator.sp (preamp.sp, latch.sp) | auto-zeroed preamplifier and regenerative latch |
| bias network | cells/bias_gen.sp | cascode biases from a 1 uA bench current, buffered vcmi |
| phase drivers | cells/phase_driver.sp, cells/phase_driver_late.sp | 20 ns dead time, fast (top plate) or late (bottom plate) turn-off |
| switches | cells/tgate.sp, cells/nswitch.sp | CMOS pair for 0.30 to 0.80 V, NMOS for nodes near vcmi |
| sequencer | rtl/sequencer.sv, rtl/sequencer_cosim.sv | phases and output word, run in ngspice through d_cosim |
| levels | cells/residue_stage.sp, cells/control.sp, cells/jalcyc.sp | residue stage, sequencer with drivers, converter |

The switch table, the charge equation of each step and the changes from the original plan are in
the documentation, under Jalcyc switch table.

## Results

Most figures below come from "run J": the whole `.ci/run` on a clean clone of commit
b79e24d, with the stock ngspice, as CI runs it. Run K, the same on commit 76dd980, gave every
figure again in 37.8 minutes (wall and CPU time of both under Run times in the documentation). "Extracted" means that the residue stage (main OTA, CMFB, capacitors and switches)
is simulated from its layout's extraction, with the hold amplifier, comparator, bias and drivers
on their schematics. "Schematic" simulates the cells' schematics with the kit's models, junction
areas and estimated wire loads. Margin is against the limit. The comparator rows and the small-input
rows come from run O instead: `signoff sim signoff/jalcyc.toml BENCH --corner tt,ss_cold,ff_hot` of
the comparator, small_dc and small_inputs benches on commit 8a15dc7. Run P, the whole `.ci/run` on a
clean clone of commit 950690a, gave the same figures for them.

| row | limit | tt | ss_cold | ff_hot | least margin | source, run |
|---|---|---|---|---|---|---|
| dc_codes: code error, DC inputs -0.45, -0.1, 0, 0.2, 0.45 V | 2 LSB | 0.7 | 0.7 | 0.7 | 65% | extracted, J |
| back_to_back_codes: +0.6 (code 1023), +0.45, -0.45, +0.45 V | 2 LSB | 0.7 | | | 65% | extracted, J |
| power at 10 kS/s, drivers and bias current included | 40 uW (stretch 25) | 26.96 | | | 33% | extracted, J |
| residue_error, worst of 40 samples, C2 = 1.01 C1 | 0.5 mV | 0.672 | 0.606 | 0.629 | unmet | extracted, J |
| stage_residue_error, drawn stage, nominal | 0.5 mV | 0.330 | 0.304 | 0.191 | 34% | extracted, J |
| small_input_codes (own row): +-0.6 mV after full scale | 0.5 LSB | 0.114 | 0.114 | 0.114 | 77% | extracted, O |
| small_dc_codes (own row): +-2.75 mV, second and third of three conversions | 2 LSB | 0.316 | 0.316 | 0.316 | 84% | extracted, O |
| comparator offset, clocked, after +-0.5 V, worst of 40 samples | 0.4 mV | 0.133 | 0.195 | 0.133 | 51% | schematic, O |
| comparator_memory (own row): half the trip difference after +0.5 and -0.5 V | 0.1 mV | 0 | 0 | 0 | 100% | schematic, O |
| main OTA phase / common-mode margin, least step | 60 / 45 deg | 90.8 / 90.2 | 97.3 / 86.0 | 89.2 / 88.4 | 49% / 91% | schematic, J |
| hold OTA phase / common-mode margin, least step | 60 / 45 deg | 87.2 / 82.8 | 88.1 / 68.6 | 86.9 / 83.0 | 45% / 53% | schematic, J |
| start-up to both output common modes within 10 mV | 100 us | 9.1 | 9.1 | 9.1 | 91% | extracted, J |

Every one of the 120 residue runs gave a figure. The row misses its limit at every corner on the
extracted stage: 5, 3 and 2 of the 40 samples at tt, ss_cold and ff_hot are over 0.5 mV, and 13, 11
and 5 over the project's own 0.4 mV stretch row. The error has two parts. The wiring makes the
recharge about 0.07% high, about 0.28 mV at +-0.45 V at tt and ss_cold in every sample, and
couplings from the main OTA's input to the replica top plates let the OTA's offset through
predictive CDS, which spreads the samples with a sigma of 0.11 to 0.16 mV. The note Wiring budget
of the residue stage gives both, with the budget that the next layout round is drawn to, and the
row stands on the pending list. On the schematic the same row's worst was 0.105, 0.102 and
0.403 mV in run I, where 29 of its runs stopped. The stops came from a cascode cut off in a slew,
and both OTAs now sink more than their tail (Residue runs stopped by a cascode cut off in a slew),
which costs 4.4 uW of the 26.96 uW.

The drawn stage passes DRC (the kit's KLayout deck) and LVS (273 devices), measures 337.7 x
331.4 um after its second layout round, and its own configuration ends SIGNOFF PASS in runs J and M. In run M (a clean clone of commit 6baea58, the second layout round, with the model, sequencer and
flow benches) three ss_cold residue runs stopped, and the model's SNDR missed 56 dB at ff_hot
(55.87 dB). Both rows stand on the pending list, so the verdict of `signoff run
signoff/jalcyc.toml` is SIGNOFF OPEN at best, and only SIGNOFF PASS is signed off.

The charge model of the switch table (`python3 -m model.table_check`) gives, at 60 dB of gain, 5 mV
of offset on each OTA and C2 = 1.01 C1, a residue error of 0.055 mV at +-0.45 V and a worst code
error of 0.585 LSB over 401 DC inputs. With the wiring of the extraction (`python3 -m
model.wiring`) it reproduces the change that the extraction makes to the residue bench at tt
within 0.05 mV when started from the bench's start-up, and the converter's reference step in a
conversion within 0.03 mV.

## Tools

The project needs the sign-off command `signoff`, which judges every figure against the locked
limits in signoff/jalcyc.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that fails is on the pending list, signoff/pending. It also
needs ngspice 45 (with d_cosim and `ngspice vlnggen`), Verilator, Icarus Verilog, KLayout with the
kit's PCells (for the residue stage's layout), the IHP SG13G2 kit under $PDK_ROOT, GNU make, patch
(for the planted faults) and Python 3 with the packages in requirements.txt.

## Use

```
make convert VIN=0.2        # one transistor conversion of a DC input at tt, then the model's code
make plots                  # the datasheet's plots in doc/img
make layout                 # GDS of the residue stage in build/layout and its picture
make check                  # short tests, walking-one deck, then signoff run on both configurations
make crossings              # each block's shortest bench at the crossings, outside CI
```

`make convert` draws the residue stage, then simulates one conversion on its extraction, which
takes about 3 minutes on one core with the stock ngspice (166 s at tt, Run times). It then runs the
stage's OTA gains in a few seconds and converts the same input with the model from the same
netlist. It prints the transistor code (`code`), the model's (`model_code`) and their difference
(`model_delta_lsb`), and exits 0. `make check` is what CI runs; its time on 8 cores is under Run
times in the documentation.
`make sim BENCH=residue CORNER=ff_hot` runs one bench at one corner.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| rtl/ | sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and their post-processing |
| model/ | switch table, ideal-switch charge model with the extraction's wiring, waveform measurements |
| layout/ | klayout.db script of the residue stage |
| crossings/ | corners of the crossings and the script that runs them |
| signoff/ | the converter's and the drawn stage's configurations, copied limits, pending list |
| tests/ | short tests; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | architecture, design review, design failures, datasheet, run times |
