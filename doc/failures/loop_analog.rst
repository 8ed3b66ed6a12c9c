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
