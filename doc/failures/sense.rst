Sensing block and amplifier failures
====================================

Input pair flicker noise
------------------------
With a standard-threshold NMOS input pair (W = 34 µm, L = 0.5 µm) the chain measured
26 nV/√Hz at 200 kHz and a flicker corner near 820 kHz at tt. The pair's 1/f noise
dominated, since the kit's nfet_01v8 carries far more flicker than its LVT variant.
The pair is now nfet_01v8_lvt, which brought the corner under 200 kHz.

Poly resistors are silent in .noise
-----------------------------------
The body of the kit's xhigh_po resistor is a behavioural element, so ngspice gives it
no thermal noise and the first noise figures left the load and filter resistors out.
The noise testbench now injects a current across each resistor in turn and adds
4kT/R times the transfer to vd - vf, with R read from a stand-alone copy.

Tail in triode with a standard PMOS divider
-------------------------------------------
A pfet_01v8 diode put vn at 0.74 V, which left the amplifier tail node at 0.1 V and
its legs in triode, so the trim law was wrong. The diode is now pfet_01v8_lvt
(W = 4 µm, L = 2 µm, 100 units), which puts vn at 1.19 V at tt.

Sink and reference noise
------------------------
The 10 µA reference diode's noise, mirrored five times, and the sink's own noise gave
5 nV/√Hz at vn alone. The sinks now have source degeneration in kit poly, and the
gate line has a 4 MΩ, 10 pF filter that sense_short bypasses so that it still settles
within reset.

Bypass switch could not pass the gate line
------------------------------------------
A lone NMOS bypass has almost no overdrive at the 1.1 V gate line, so the line was
still 0.1 V low when sense_short opened and vn drifted 26 mV during the hold.
The bypass is now a transmission gate, and vn_avg settles to vn within 3.3 µs of the
supply ramp at tt (4.2 µs at ss).

High-pass corner of the copy alone
----------------------------------
A 1:100 copy at 0.5 µA has a diode transconductance near 20 µS, which puts the corner
above 100 kHz with 25 pF. A 1.3 MΩ xhigh_po resistor in series with the copy sets the
corner at 3.6 to 6.1 kHz over the corners.

Noise at the slow corner
------------------------
With 50 µA in the divider and a 58 µA tail at code 15 the floor was 12 nV/√Hz at ss,
where the testbench holds the bias currents at 10 µA while kT rises. The divider now
runs 100 µA and the tail 72 µA at code 15, for 9.8 nV/√Hz at ss and 0.88 mW at tt.

Input headroom at the fast, hot, low-supply crossing
----------------------------------------------------
At ff, 125 °C and 1.71 V the LVT divider puts vn at 1.33 V, while the amplifier with
its output at vdd/2 kept its gain within 10 % only up to 1.25 V, because the input
pair's drain sits at the output level. The load divider now sets the output at
0.52 vdd, which moves the top of the range to 1.30 V (code 0) and 1.35 V (code 15).
The gain at vn there is still 5 to 7 % below its value at 1.2 V, and this case is
kept as a crossing run.

Testbench traps
---------------
The block runner fails any run with an output line that starts with "error", so a
measurement named error_short stopped the hold testbench. A reset after
"option temp=125" in a control block restores the header's temperature, so the hot
pass of the hold testbench sets the option without a reset.
