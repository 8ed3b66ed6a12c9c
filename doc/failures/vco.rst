Oscillator failures
===================

Feedforward inverter set the frequency
--------------------------------------
With a feedforward inverter of 1.0/0.3 µm (PMOS) against a direct path of 2/0.3 µm,
the ring ran at 764 MHz at tt with the starving devices off (vpd = 1.4 V), so the
band bank had almost no range. The feedforward inverter is now 0.5/0.35 µm and
0.42/0.35 µm, and the ring runs at 400 MHz at tt with vpd at 1.3 V.

Ring at L = 0.3 µm was too slow
-------------------------------
With every ring device at L = 0.3 µm the ring reached only 940 MHz at tt with
vpd = 0.2 V, which leaves nothing for the slow corner. The starving devices keep
L = 0.3 µm for flicker noise, and the switching devices of the direct inverter are
at L = 0.15 µm. The ring now reaches 1.25 GHz at ss with vpd = 0.2 V.

Floor above 600 MHz at ff
-------------------------
With a direct NMOS of 1.5/0.15 µm and a feedforward PMOS of 0.6/0.3 µm the ring ran at
637 MHz at ff with no starving current, so 600 MHz could not be reached there. The
direct NMOS is now 0.8 µm wide and the feedforward inverter weaker, which gives
495 MHz at ff.

Short runs read as a stopped ring
---------------------------------
A 15 ns run that timed rising edges 4 to 8 failed below about 550 MHz, and this was
first read as the ring stopping at low starving current. The same happened later at ss
for band 0 at vctrl = 0.5 V, where the ring runs below 380 MHz. The bands bench now
times rising edges 3 to 9 of a 30 ns run, which holds down to about 250 MHz.

Leg switches limited the large legs
-----------------------------------
With 0.42/0.15 µm NMOS switches on every leg, the 4, 8 and 16 unit legs were held by
their switches (the PMOS legs sat in triode near vdd) and the top code gave 660 MHz at
tt. The switches now scale with the leg (up to 3 µm), the summing diode is four times
wider, and the top code gives about 1.08 GHz.

Header drop over 40 mV
----------------------
With a main leg of 4 µm and a step leg of 9 µm the header dropped 72 mV with both legs
on. The legs are now 13 µm and 29 µm, which drops 36 mV at 800 MHz and 75 mV more with
the step leg off (tt).

Temperature ignored by the drift sweep
--------------------------------------
A sweep that set `option temp` before `reset` ran every point at 27 °C, which showed a
drift of 0.04 %. The temperature must be set after `reset`, since `reset` reloads the
deck's `.temp`.

Band reference drifted with the constant-gm current
---------------------------------------------------
At a fixed starving current the ring runs 3.0 % faster at 125 °C and 3.8 % slower at
-40 °C, and the constant-gm current rises by 39 % from 27 to 125 °C. An equal sum of the
two bias currents moved the ring by -8.5 % and +9.7 %. The reference is now 2.45 times
the V/R current less 0.45 times the constant-gm current, which gives -0.7 % and -1.7 %.

Pair tails in triode
--------------------
With pair sources at 0.19 V the tail mirrors (2/2 µm) ran in triode, so the gain from
vd - vf to the ring followed the tails and not the degeneration resistor. The
constant-gm input diode is now 8/2 µm, the tails 16/2 µm and the pair 10/0.5 µm LVT,
and the gain follows the resistor.

Control vectors lost after reset
--------------------------------
Vectors made with `let` while a transient plot was current vanished at the next run,
and the sweep failed with an invalid right-hand side. Vectors that outlive a run are
made in the `const` plot (`setplot const`) before the first analysis.

Top band short of 850 MHz at ss
-------------------------------
With a band reference of 20 µA the top code at vctrl = 1.3 V gave 837 MHz at ss, and
800 MHz needed code 106 of 127, which leaves little room for band tracking. The
reference weights were raised by 15 % (2.8 times the V/R current less 0.52 times the
constant-gm current), which keeps their temperature balance, but the top moved only to
839 MHz. The top four coarse bands gave the same frequency within 1 %, because at ss
(1.71 V, 125 °C) the leg switches (up to 3 µm) held the legs' drains at 1.5 V and the
PMOS legs ran in triode. The legs are now 2/1 µm a unit, the switches up to 8 µm and the
summing diode twice as wide, and the legs keep 0.8 V across them at the top code.

Ring kept running when disabled
-------------------------------
With both header legs off, a disabled run still showed vddr at 0.8 V and 0.55 V of ring
swing after 300 ns. With vd and vf held at 0.9 V the LVT pair conducted with its tails
off, and its current reached vddr backwards through the master diode, while the 10 pF
decoupling held the rest. The band bank now pulls vpd to vss and the header pulls vddr
to vss while enable is low, which leaves 4 µV on vddr and 4 mV of ring swing (tt).
