Bias cell failures
==================

Short LVT mirror devices
------------------------
With pfet_01v8_lvt mirror devices of W = 40 µm and L = 4 µm, an output moved by 2.3 %
as its node went from 0.4 to 1.2 V at tt, against 2 %. The LVT device has more
drain-induced barrier lowering than the standard one at the same length. The V/R
mirror now uses L = 8 µm and a series switch, and moves by 0.15 % at tt.

Slow constant-gm settling after enable
--------------------------------------
With the LVT mirror devices (W = 40 µm, L = 8 µm) also on the constant-gm gate line,
gm_pbias carried six gates of 320 µm² each and the constant-gm outputs took 2.6 µs to
settle within 1 % at tt. The constant-gm mirror is now pfet_01v8 with W = 40 µm and
L = 4 µm, which has half the gate area and still moves by under 1 % over 0.4 to 1.2 V.

Start-up held the core at 1.6 µA at -40 °C
------------------------------------------
At tt and -40 °C the operating point had the start-up node high and the core at
1.6 µA. The release device (W = 1 µm, L = 1 µm) could not pull the start-up node
below its pull-up at the core's gate voltage, so the kick kept feeding gm_nbias. The
release device is now W = 4 µm, L = 0.5 µm, the pull-up is 20 µm long, and the kick
pulls gm_pbias to vss instead of feeding gm_nbias.

Kick into gm_nbias throttled itself
-----------------------------------
While the kick still fed gm_nbias, gm_nbias rose to 0.54 V at once, which half
released the start-up node, so the kick slewed the PMOS gate line at 0.7 V/µs and the
outputs took 2.9 µs to settle. With the kick on gm_pbias to vss they settle in
0.75 µs at tt.

False operating point from a short xhigh_po resistor
----------------------------------------------------
With the constant-gm resistor as res_xhigh_po_0p69 at L = 2.7 µm, the operating point
at tt came out with the core at 0.4 µA and gm_source at 1e8 V, and a transient from it
stayed wrong. The kit's voltage coefficient makes the body resistance fall toward
zero and below at a few tens of volts on a short resistor, so ngspice can converge on
a solution there. The resistor is now res_xhigh_po_2p85 at L = 12 µm.

Leakage when fast and hot
-------------------------
With enable low, the LVT V/R mirror leaked 12.6 nA at ff, 1.89 V and 125 °C, against
10 nA. A series pfet_01v8 switch at L = 0.15 µm still let 11.8 nA through. The switches
are now W = 8 µm, L = 0.35 µm, and the leakage is 0.02 nA there.

Trapezoidal ringing at the series switch
----------------------------------------
The node between a V/R mirror device and its series switch has a time constant of
about 0.1 ns. With a 5 ns maximum step the output current rang point to point by
±20 % after the enable edge, so the settling time read as the whole run. The enable
and power-up testbenches now use a 0.2 ns maximum step.

V/R follower headroom when slow and cold (not fixed)
----------------------------------------------------
At ss, 1.71 V and -40 °C the LVT reference diode needs 0.9 V, which with vcm at
0.855 V leaves the follower in triode, so icp times the filter resistance is 5 % low
(0.211 of vdd against 0.222). The ss, tt and ff corners and tt from -40 to 125 °C are
within 0.7 %. No mirror size fixes this, because the diode voltage plus vcm exceeds the
supply. Driving the mirror gate from the amplifier without a follower would remove the
limit, and it has not been tried.
