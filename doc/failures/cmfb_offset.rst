Output common mode off vcm
==========================

The output common mode sat about 10 mV from vcm, the edge of the start-up row's window. The SC-CMFB
settles at vcm plus whatever the CMFB line needs above vbn, and with only half of the folding sinks
under its control that was about 10 mV.

Fix: every folding sink is on the CMFB line, which brings the error to 7 mV or less.
