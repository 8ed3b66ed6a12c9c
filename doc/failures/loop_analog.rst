Loop analog failures
====================

Pump bias with a zero-current state
-----------------------------------
The first pump took its cascode bias currents from vbp, while vbp itself needed the cascodes on.
The operating point needed long gmin stepping, and a real start-up could rest with no current.
The vcasn and vcasp diodes are now fed from the rails through xhigh poly resistors.

Gate-line charge shifting the bias
----------------------------------
Each up edge returned about 40 fC from the up gate line into vbp, which rose 4 mV and cut the up current by 6 % for the whole pulse.
The 10 pF decoupling recovers in about 17 ns, far slower than a pulse.
Each gate switch now drives a dummy MOS capacitor in antiphase, so the bias node sees little net charge.

Cascode mid node starving the turn-on
-------------------------------------
With static cascodes the node between source and cascode drifted between pulses.
At turn-on the source first recharged it, and the output current started about 500 ps after up.
The cascode gates now switch together with the source gates, so the mid node holds its on voltage while the leg is off.

Cascode length against speed
----------------------------
Cascodes of L = 0.15 um left 5.5 % up/down mismatch at out = vdd - 0.5 V at ff.
At L = 0.4 um the mismatch fell to 1.1 %, but the current reached only 45 to 70 % of its value 300 ps after the edge.
L = 0.25 um, with cascode drivers scaled to each leg, gives at most 1.9 % and about 94 % at 300 ps.

Reset overlap too long
----------------------
The first reset delay used L = 0.5 um inverters and gave a 916 ps overlap.
Minimum-length stages give about 340 ps at tt.

Detector start state
--------------------
At the operating point both slave latches sat at 0.9 V and resolved with dn set.
The detector then paired each fb edge with the next ref edge and reported a 19 ns lag every cycle.
The cell has no reset input, so benches start both flops cleared with .ic, and the top level must do the same or hold fb low until ref has toggled.

Slow DC sweeps of the pump
--------------------------
DC sweeps of the output took over 100 s, with gmin stepping at almost every point on the floating nodes of the off legs.
The current bench now ramps the output at 0.1 V/us in a transient and runs in about 8 s.

Comparator memory from the output latch
---------------------------------------
The first monitor drove its set-reset NAND latch straight from the regenerating nodes.
The gate load of the latch depended on the held state, so each comparator kept its last decision until the input was more than 20 mV past the threshold.
Equal inverters now buffer both nodes, and the offset at tt is under 2 mV.

Kickback onto vctrl
-------------------
With the comparator inputs on vctrl, every ref edge stepped vctrl by 7 mV, a square wave at the reference rate that would show as a reference spur.
A 100 kOhm poly resistor and 1.5 pF now isolate the comparators, and the ripple is below 0.4 mV.
The filter delays the trip by about 11 mV on a 25 mV/us ramp.

Flat spot near zero at ff
-------------------------
With about 280 ps of overlap at ff, the net charge changed by only 0.08 fC between -20 ps and 0 ps, a local gain of 4 fC/ns against 20.
Two more delay stages lengthen the overlap to 325 ps at ff, but the flat spot remains, at 2.6 fC/ns from -20 ps to 0 ps.
The suspected cause is the cascode-gate feedthrough into out, whose up and down spikes overlap when the edges nearly coincide.
This is open, and the static phase offset at ff (-20 ps) lies inside the flat spot.

Bench edge order at large phase error
-------------------------------------
At -8 ns the first fb edge fell before time zero, and at ff the detector paired the edges the wrong way round, reporting +237 fC instead of -160 fC.
The clocks now start at 10 ns, so the first edge of either input is always inside the run.
