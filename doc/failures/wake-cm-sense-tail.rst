Slow tail of the output common mode after wake-up
=================================================

Once every bias line had settled (attempt 1 in "Wake-up", tt, full-rate),
the outputs still came down from 0.933 V to 0.900 V over about 250 ns, with
a time constant of about 65 ns. The CM sense node tells why: 250 ns after pd
fell it read 0.905 V while the outputs' mean was 0.933 V.

The sense node joins the two sense resistors (about 60 kOhm), each bypassed by about
1 pF, and the error pairs' gates. A fast rise of the outputs reaches it
through the bypass capacitors, divided by the gates' capacitance, so the
CMFB holds sense at vocm while the outputs sit some tens of millivolts
higher. That difference then decays through the resistors with the time
constant R x C of the bypass, about 32 kOhm x 2 pF. From the 0 to 0.9 V
rise of a wake-up it takes about 270 ns to come within 0.8 mV, which alone
exceeds the stretch target of 200 ns for wake-up.

Fix: none in the bias. The tail belongs to the core's CM sense network
(resistors and bypass capacitors), which sets the CM loop's phase margin as
well. A shorter tail needs a lower R x C there, checked against pm_cm and
the CM overshoot, and a rebuilt, re-extracted core.
