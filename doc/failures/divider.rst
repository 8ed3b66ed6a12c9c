Divider and phase buffer failures
=================================

Johnson counter stuck in unused cycles
--------------------------------------
The counter after the prescaler is a four-stage Johnson counter whose feedback sets
6, 7 or 8 states. Stepped through all 16 states in a logic model, the 6- and 8-state
settings kept unused cycles (for example 0101 to 1010) forever, so a divider without
reset could power up dividing by the wrong ratio. Only the 7-state NOR feedback
corrects itself. The third stage now takes Q2 OR (Q1 AND Q3), which leaves every
counting cycle unchanged and clears every unused state within two output periods.

Phase buffer edges too slow into 100 fF
---------------------------------------
The first-cut buffer (last stage W = 14/7 µm, PMOS twice the NMOS) gave 110 ps rising
and 72 ps falling edges into 100 fF at 800 MHz at tt, at 445 µW. The PMOS was too
small for its mobility and the last stage too small for the load. With a fanout of
about 3 per stage, PMOS about three times the NMOS and a last stage of 28/9.5 µm the
edges are 69 and 62 ps at 535 µW. The 100 fF load alone takes 265 µW at 800 MHz, so
edges of 50 ps would need about 0.6 mW and were not taken.

Bench values lost on reset
--------------------------
A count bench that stepped its input frequency with alterparam and reset printed
empty counts. Vectors made with let belong to the plot in which they were made, and
reset and each new tran start another plot. The benches now carry values between
runs in set variables.

Stopped divider read as a pass
------------------------------
The first frequency sweep at tt reported right counts up to 6 GHz. At that rate the
phase buffer's output stayed at vdd and the divider stopped, but each failed meas kept
the edge times of the previous run, so the old periods were checked again. Every
measured vector is now cleared before its meas, so a missing edge reads as a miscount.
