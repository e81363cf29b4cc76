Preamplifier gain with an NMOS input pair
=========================================

The first preamplifier gave 26 to 32 dB. In the auto-zero connection the input pair's drain-source
voltage equals its gate-source voltage (about 0.25 V), where its output conductance was 0.27 to
0.66 uS.

Fix: a PMOS input pair with NMOS loads of 20 um length and a common-mode feedback that holds the
outputs at vcm, giving 40.3 to 41.4 dB at tt and ss_cold. At ff_hot it gives 39.6 to 39.9 dB,
under the 40 dB of the plan.
