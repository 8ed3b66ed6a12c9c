Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from schematic simulations.

Loop integration
----------------

Detector paired the wrong edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the transistor pump in the loop and the other blocks as stand-ins, the loop settled to 951 ps after 2.5 us instead of under 100 ps.
The divider's first edge came before the first reference edge, so the tristate detector paired each feedback edge with the reference edge 18 ns later and pumped down for most of each cycle.
The loop bench now holds the reference low until one clearing edge, placed just after a feedback edge while the pump is still off, so that each later reference edge pairs with the feedback edge after it.

Operating point of the whole core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The operating point of the whole core ended gmin stepping with the constant-gm bias at almost no current, vcm at 0.869 V and vddr at 0.1 V, while every block converged on its own.
The ring sat at its balanced point, where the crowbar current of every inverter pulled vddr down, and the oscillator then ran at its 425 MHz floor on every band for the whole 40 ns search run.
The loop bench now sets the ring nodes to one instant of a running ring and vddr to just under vdd, adds a 1 GOhm shunt on every node (rshunt), and closes sense_short through the operating point so that C_avg starts at the average of vn.
It also presets the inner nodes of the bias cell and the band bank's unit mirror from an operating point of those two cells alone, which always converges.
At ff, gmin stepping still ended with the band bank off on some band codes (band 34 ran at the 514 MHz floor), while source stepping found the working state there but fell back to a slow transient operating point at tt.
Before each band code the bench now checks the operating point (vcm at vdd/2, vn_avg on vn, the band bank and the constant-gm core conducting) and uses source stepping where gmin stepping misses it.

Node shunt held the loop off its phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling run at the counted code held a static phase offset of +80.7, +54.2 and +87.6 ps at tt, ss and ff, while pfd_charge gave +8 ps at tt at the loop's own code 31 and vctrl of 1.143 V.
Neither the window monitor nor the bias block's icp moved it (settling runs at tt with each replaced by a source), and the core drew 20 pA at vctrl with the pump idle.
A 20-cycle run of pfd_charge at zero phase error took 0.25 fC a cycle from the output in its periodic steady state with the kit's default options, and 1.30 fC with the loop runs' 1 GOhm shunt on every node; of those options the shunt alone made the difference.
Its nanoamperes on the pump's inner nodes, which float between pulses, move the charge of every pulse, although on vctrl itself it leaks under 1 ps of offset.
Runs with the pump on start from a solved state, so they now take a 1 TOhm shunt, and only the open-loop runs keep 1 GOhm for their operating points.
The settling run at tt then settles to +1.3 ps after 3 us (+67.8 ps before), and the loop bench gives a settled lock error of 15.57 ps at tt and 21.28 ps at ss with the phase step within 2.84 and 9.15 % of the model (standalone runs of the design of commit f14c353 with the bench of commit b22493f).

Preset frequency error left a slow tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The band search measures each band over 15 to 40 ns, and its preset vctrl put the free-running oscillator at 789.8 MHz in the 160 ns probe, 1.3 % low.
The phase-domain model, with the loop's measured Kvco, pump currents and filter, shows that the tail left after 2.5 us grows by about 25 ps at tt for each MHz of preset error, and 10 MHz leaves about 200 ps.
The all-transistor settling run (``make loop-transistors``) trims vctrl from the probe's free-running frequency, with at most two more probes, until it is within 0.05 % of 800 MHz. The loop bench sets the preset from the tuning line through the free run and a slope probe, and the model takes the frequency error that remains.

vddr preset held in C_avg
~~~~~~~~~~~~~~~~~~~~~~~~~
A probe that saved the inner nodes at tt showed vddr settling from its preset 1.770 V to 1.755 V within 5 ns, vn following it down by 12 mV, and vn_avg staying where the operating point put it, because C_avg charges with a time constant of about 30 us.
The 14 mV between vn and vn_avg puts about 60 mV on vd - vf, which shifts the ring by a few MHz for the whole run.
The band bank's filtered gate also drifted by 4 mV over 160 ns, because the unit mirror's preset came from an operating point of the bias cell and the band bank without vco_tune, which shares igm_band.
Both made the free-running frequency drift during the probe, so the preset trim chased a moving target. The free run now starts C_avg at the running vn of the band's search run, and the bias and band bank presets are node sets (see `Bias presets sprang back after time zero`_).

All-transistor loop missed lock at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Two runs of the whole transistor loop at tt missed the 100 ps limit after 2.5 us.
The first, with the preset 1.3 % low, ended at 460 ps; the second, in the sign-off run with the preset trimmed to 798.0 MHz, at 438 ps, and 169 ps at ss.
In both, the oscillator left its Kvco line by 2 to 5 MHz on a scale of about 1 us, and the error wandered with it.
The cause was the simulator's device bypass, not the loop. With .options bypass=1 the band bank's filtered gate, which sits behind 130 kOhm with no DC current, fell 2 to 5 mV below the summing node, and the ring follows that gate at about 4.6 MHz per mV.
With bypass=0 the gate stays within 0.3 mV, and the same 2.5 us run from a free-running start (``make loop-transistors CORNER=tt`` at commit 94408c2) ends at 13.05 ps with the right count, within 13.3 % of the model.
Every bench that runs the oscillator now sets bypass=0, which costs about 24 % more CPU time.
The gate's steep sensitivity is real and turns its resistor's noise into jitter, so it stays open as a design item.

Settling run's tail read as lock error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling run read the largest offset over its last 20 reference cycles after 2.5 us, but the loop's slow pole near 1/(R C1) has a time constant of 0.75 to 1.45 us, so that reading still carried 28 to 37 ps of tail on top of the static offset, and the two could not be told apart.
The run now lasts a fixed 3 us, and a fit of A + B exp(-t/tau) over its last microsecond, with tau fixed at the model's slow pole, takes the tail away. lock_error_ps is the largest offset that remains, and the static offset A and the fit's residual are printed beside it.
At ff (commit 4098c2c, schematic) the fit gave A = 29.2 ps with a residual of 0.39 ps and a tail of -22.6 ps, and the settled error read 30.1 ps where the raw reading was 23.7 ps. A fit over 1.5 to 2.5 us of the same run agreed within 2.9 ps.
A free tau was not used, because it scatters A by about 10 ps rms at ss.
A coarser step for the longer run did not pay: a 750 ps limit took more CPU time than 500 ps (552 against 367 s at ff) and broke the divided clock's edges, and device bypass saved 2 % while it scattered the offsets (residual 7.8 ps), so the run keeps its 500 ps limit, trtol = 1 and bypass=0.

Sign-off past CI's 120 minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
CI stopped the submissions of commits a404506, 709d6b1 and cfa75a4 at 7,200 s in the spec check. This machine's clean runs took 76 to 192 minutes (30,373 to 70,078 CPU s), its speed varying by day.
Causes: the supply bench's seven 5 us ripple runs (13,453 CPU s in the clean run of commit 9dafac1); each spur sample's own 60 ns free runs; the sign-off starting the loop and frequency-step benches last, so that their transistor runs formed the run's tail; benches that repeated each other's runs; and decks that kept every node's vector.
Fixes: decks save only what they write; a deck that another bench of the pass has run with the same text and included files is taken from it (commit 9dafac1; the first key counted the comment that heads each bench's copy of the cells and matched nothing); the supply bench takes 200 kHz from two 200 ns quasi-static runs and 1 and 5 MHz from one 1 us run of two sines (commit b06b2f0); a spur sample takes the nominal oscillator's free run (commit cd77806); the model bench, which starts first, makes the loop and frequency-step benches' runs beside its own as its comparison with the transistors, and they take them (commit 4973f43).
Run: the clean run of commit d75a5f9 took 311 runs from another bench and repeated every other figure of the run of commit 9dafac1 to the last digit, in 125 minutes and 52,835 CPU s (spec check 6,598 s, faults 863 s) on a day when the bands bench ran 1.5 times slower than in that run, which had taken 140 minutes. The CI budget stays open (pending ``ci_two_cores``).

Supply ripple fit moved with its span
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The 5 us run of three tones gave the ss case 0.391, 0.388 and 0.394 %/%; refitted offline over its first 2 us, the same waveforms gave 0.406, 0.402 and 0.403, with the residual falling from 11.4 to 5.9 ps rms.
Cause: a slow drift that the constant and slope do not take up, likely the slow corners near 5 kHz moving on from the lock state at which the sines start (not probed further), and the three tones swinging 60 mV together.
Fix: 1 and 5 MHz from a 1 us run of the two sines, 200 kHz quasi-static from two held levels (commit b06b2f0; pending ``supply_200k_quasi_static``).
Run: standalone runs of commit b06b2f0 at tt, ss and ff, repeated in the clean run of commit d75a5f9: residuals 1.1 to 2.5 ps rms, ss case 0.362, 0.378 and 0.383 %/%.

Model bench's held runs raced for the band's running vn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the Kvco count's two held runs side by side, whichever ended last kept its vn for the band, and the free run that presets C_avg from it read 815.046 MHz and the trim fit r = 1.0552 - 0.4847 g at tt, against 812.707 MHz and 1.0629 - 0.4859 g from the runs in turn.
Cause: the low held run could end after the high one and overwrite the band's vn.
Fix: only the high run keeps its vn, as when the runs went in turn (commit 069621d).
Run: the model bench at tt under ``signoff sim`` on that commit repeated every figure of the sequential run to the last digit.

Supply step response kept settling past its window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Tried: the 1 and 5 MHz figures from the step response of the two quasi-static runs (the up run's lead on the down run, integrated by parts), to drop the 1 us run of two sines.
Cause of the miss: the response still falls after 10 ns, so every figure moved with the window's end: at ss with the kept trim the quasi-static figure read 0.0830, 0.0821 and 0.0808 %/% and the 1 MHz figure 0.0847, 0.0839 and 0.0829 for windows ending at 100, 150 and 200 ns (0.3645 to 0.3619 and 0.3649 to 0.3630 for the ss case). A lone 1 MHz sine on the same deck read 0.0843 %/% at 171.4 deg, the run of two sines 0.0879 at 171.5 deg, so the two sines read the 1 MHz figure about 4 % high.
Fix: none kept; the bench keeps its sine and quasi-static runs (pending ``supply_200k_quasi_static``).
Run: the supply bench at ss on commit cd9ad3e (``signoff sim``, 2026-12-27), with offline refits of its static runs and two reruns of its ripple deck.

Detector latches at mid-rail in the free run's operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_cold the free run's operating point failed gmin and source stepping with both methods, and ngspice's transient operating point then ran for over 22 minutes.
The same deck converged without the detector, the pump or the divider, and the solution that was found held the detector's up slave latch and its feedback master near 0.83 V, at their metastable points. With the reference low those latches have two DC states, and the pump loads their outputs.
Every whole-core deck that solves its own operating point now sets the detector's latches as its reset leaves them, with up and dn low. At ss_cold the operating point then converges on its first iteration, and at tt the band search, free run and presets came out as before, to the last printed digit.
At tt the free run's operating point still fails gmin stepping and converges by source stepping, and taking out the divider lets gmin converge, so its flops are the likely cause there.

Working-state check at the slow-cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_cold the band search stopped in its first step because vn sat 5.04 mV above vn_avg through the closed sense_short, against a 5 mV bound in the working-state check, with every other probe in range.
The switch's resistance is highest when cold and carries the copy's current, so the bound is now 10 mV, which still rejects the false operating points that the check was written for (vn_avg tens of millivolts off, or the bias off).

Loop bench at ff past its time limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the sign-off run of 2026-12-22 the ff loop bench had not finished after its 110-minute limit, so its rows gave no value there, and the whole CI run took 106 of its 120 minutes.
The loop bench now uses the specification's two runs. A settling run with an oscillator and divider fitted to the transistor oscillator at the corner gives the lock error, and a 0.425 us run of the whole transistor core, started in lock, gives the count, the power and the phase-step response.
The band search leaves the divider, detector, pump and monitor out of its decks, since they are idle there and bypass=0 still evaluates every device.

Free run without the pump moved the band current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A free run that also left out the detector, pump and monitor gave a state from which the transistor run drifted 10 to 12 MHz up within 100 ns at tt and ss, while vctrl fell, so the phase error swung past 1.5 ns.
Probes of the oscillator alone held their frequency within 0.3 MHz over 120 ns with sense_short open or closed, so the compensation path was not the cause.
The pump's reference current comes from the same bias core as the band bank's, and without the pump's reference diode on icp the core settled at another operating point, which it left slowly once the pump was back.
The free run and the slope probe now keep every block.

Bias presets sprang back after time zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first free runs of the two-run bench at ff moved from 806 to 795 MHz and back to 797 MHz within 200 ns, and the transistor run that started from that state overshot to 1.5 ns of phase error.
A run that saved the bias lines showed ivr_band stepping 4 mV down at time zero and recovering over about 200 ns, with the band bank's unit gate and summing node following it.
The bias cell's inner nodes were set with .ic from an operating point of the bias cell and band bank alone, so the whole core's operating point held them at values that were not its own, and the slow bias core sprang back once the transient began.
Set as .nodeset instead, they only guide the operating point, and the ff free run then holds 800.0 to 800.4 MHz over 200 ns.
C_avg also started at the operating point's vn, about 11 mV above the running vn at ff, and now starts at the running vn of the band's search run.

Tune lag fitted to the ring's edges ran off its range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first fit of the tune path's lag took the ring's phase at each clk0 edge as the integral of a lagged Kvco line, and at ss and ff its best lag sat at the end of the 0 to 5 ns range, so the bench stopped.
The ring's frequency does not follow vctrl alone (the bias drift above, and the supply and compensation paths), so a single lag does not describe it.
The bench now fits the lag from vctrl to the starving line vpd, which is the tune path itself, and finds 0.80 ns at tt, 1.20 ns at ss and 0.60 ns at ff.

Working-state check refused the preset C_avg
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Once C_avg started at the running vn, the operating-point check, which asks for vn_avg within 5 mV of vn, rejected both operating-point methods at tt and ss and the bench stopped, because the operating point's vn sits about 11 mV above the running one.
The check now leaves vn_avg out where the bench sets it.

Phase-step comparison taken from an unsettled detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss the transistor run's phase error is still about 300 ps at its end, so the median up pulse there (1,166 ps) was error plus reset, and the model given that reset differed from the run by 34.7 %. The same run read a correction of the wrong sign, because the error first grows by 25 ps while the loop pulls the 1 MHz preset offset in.
The model now takes the reset from the settling run, where the loop is in lock, and the oscillator's frequency before the first reference edge. The correction sign asks for vctrl to move the right way and the error to end smaller than it began. The figures became 7.4 % and +1.

Fitted oscillator drifted with the default truncation tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 100 ps step limit and the default trtol, the settling run with the fitted oscillator ended 40 ps away, after 0.3 us, from the same run with a 25 ps limit, while a 50 ps limit agreed within 2 ps.
With trtol=1 a 500 ps limit agrees within 2 ps at about a third of the CPU time, so the settling run uses those settings. A 1 ns limit broke the divided clock's edges.

Stand-in detector held its outputs for 1 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the behavioural detector, the loop bench measured up pulses of 1.31 ns in lock instead of about 0.3 ns, because XSPICE flip-flops add 1 ns of output delay unless rise_delay and fall_delay are given. The stand-in now sets both to 10 ps.

Six-bit pump upset the phase-step run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A six-bit pump of 0.625 uA units (the five legs of the first cut plus a 32-unit leg, and the reference and bias diodes doubled) matched within 2 % in cp_current, but the loop bench's transistor run at ff then differed from the model by 21.9 % with the code that the Kvco count gives (21) and by 30.1 % with code 32, against 16.2 % before, and its settling run by 21.6 %.
The run switches the code on 18 ns before the 1 ns step, and the first reference edge moved vctrl 2.9 mV down instead of about 12 mV up, while the later edges moved it as the model does. A deselected leg leaves the node between its source and cascode floating, so its first pulse dumps that node's charge into the filter, and the 32-unit leg has twice the area of the first cut's largest leg for the same current.
The six-bit pump was withdrawn. With the five-bit pump back at code 16 (20 uA), the loop bench at ff reads 17.0 % and the frequency-step bench 13.5 % at ss and 13.1 % at ff. The model bench measured the pump at the five-bit code nearest to the counted code and scaled its current.
The pump that replaced it keeps every leg pulsing whatever the code (see `First pulse of a newly selected leg`_), and the benches run the counted code again.

Band bank noise through the bias and its mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first jitter estimate at ss came to 36.7 ps against 12, with the band bank at 31.2 ps and the bias at 14.2 ps. The bank multiplies the noise of its input diode and of the bias currents by its mirror gain (about 12.6 at band 86), and its 150 ns filter passes that noise up to about 1 MHz, where the loop no longer suppresses the oscillator's noise.
The bank's filter capacitor is now 5.4 pF, which puts its corner near 200 kHz in lock, and a transmission gate shorts the filter resistor while the logic holds vctrl, so that a band step of the search still settles within its 0.5 us wait. That gave 23.8 ps. The summing diode and output device at L = 3 lower the output's own noise current against its current and gave 21.0 ps, with the bank at 14.9 ps, the ring at 10.0 and the tune path at 7.7. The row stays open.

Ring operating point at ff in the noise bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The runs of the ring and its buffers alone that give its sensitivities to vpd and vddr found no operating point at ff with any stepping method, and ngspice's transient operating point then ran for over eight CPU minutes. A 1 GOhm shunt on every node, as in the loop bench's decks, lets gmin stepping converge.

Pump fault checked against the prebuilt netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the sign-off run of commit 5282780 the pump_reference_width fault patched the pump's schematic in its copy of the project, but the benches there read the netlists that ``.ci/run`` had built before, so the model bench at ss measured the clean 32.6 uA and bandwidth_low did not move.
The fault now rebuilds the netlists in its copy (build = "make netlist"). In a faults-only run of a clean clone of commit fa4895b the patched pump gave about a quarter of its current and bandwidth_min_mhz read 0.44 to 0.51 MHz, so the fault was caught.

Model bench drove the pump with the logic's code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Once the six-bit pump was withdrawn, the model bench stopped at tt and ss with "pump code 32 is outside the pump's 5 bits", because its detector-reset run took the counted code, in the logic's 0.625 uA units, as a pump code.
Every pump run in the model bench now goes through one mapping to the nearest five-bit code.

Operating point with the V-to-I off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench's band search at tt and 125 °C read band 34 at 690 MHz, the same as band 18, while the bands around it lay on a line. A rerun of that deck showed the V-to-I's source at 24.5 kV behind its poly resistor, so the V-to-I carried nothing, although the resistor had been lengthened against this trap.
The benches now set a node set on that source near vctrl less 0.6 V (770 MHz at band 34), and the working-state check requires the source inside the rails, so that another operating-point method is tried where it is not.

Working-state check at the lowest band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench stopped at ff when it counted Kvco at 125 °C, because the working-state check asked for the band bank's summing node above 0.4 V. The redesigned bank's degenerated LVT diode sits at 0.37 V at band 2 there, which is a working state, while a bank that does not conduct sits near 0 V. The check now asks for 0.2 V.

Free run stuck in ngspice's transient operating point at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the clean runs of commits aeb968c and d78918b the model bench at ff (1.89 V, −40 °C) ran past its 40 and 60 minute time-outs in the free run that follows the Kvco count at 125 °C.
Its operating point failed gmin and source stepping with both methods, and ngspice then fell back on its transient operating point, 10 us of the whole core with the ring oscillating at picosecond steps.
The initial conditions that start the ring caused it. They held vddr and the ring's high nodes at vdd − 0.03 V, above the 1.853 V that the supply header gives at that corner, and no stepping method converged with them.
With the high nodes at vdd − 0.1 V the same deck converges by source stepping, with or without the node sets that start the detector's latches cleared.
The core runs now start the ring there, stop ngspice as soon as it starts a transient operating point and count the method as failed, and a third method leaves the detector's latches to the solver.
In the first clean run with the spur bench, its free run at ff and −40 °C at band 2 (N = 12) failed every one of those methods again, this time with the ring's own initial conditions: held at one instant of a running ring, its nodes admitted no solution that source stepping could reach. Without them the same deck converges by source stepping, and the ring starts from its balanced point within 2.2 ns and runs at 621 MHz. A fourth method therefore leaves the ring and the detector to the solver.

False sensing state in the slow-path noise deck at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Once the free run converged at ff (1.89 V, −40 °C), the slow-path noise deck's operating point moved vpd by 34 mV and vddr by 21 mV from the running state, against the bench's 25 mV bound.
Gmin stepping had ended with the sensing block's main source at 1.8 MV and vn 0.44 V above vn_avg, a false solution that the working-state check did not see, because it leaves vn out where vn_avg is held. Spice3 source stepping failed there.
Gillespie source stepping alone found the working state in an op, but failed again in the noise analysis that followed, which solves its operating point afresh.
The noise deck now also requires vn within 50 mV of vn_avg, tries Gillespie source stepping as a further method, solves the operating point in a deck of its own and seeds the noise deck with the whole solved state, where it converges without stepping.

Lowest band above 600 MHz at ff, 1.89 V and 125 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The same count found band 2 at 667 MHz with vctrl held at vcm − vdd/6, so 600 MHz is out of reach at that corner of the operating range, which the named crossings (ff hot only at 1.71 V) do not visit. It is not mended and stands in the pending list.

Complementary V-to-I for the bottom of the window (third attempt, not merged)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Beside the LVT V-to-I, a PMOS pair on vctrl and a filtered 0.38 vdd reference, fed from the constant-gm line, returns current into vpd over the lower third of the window (branch tune4, commit 07b9965).
It met the hold-point slopes at tt, ss, ff, ss_cold and ff at 1.89 V and 125 °C (0.83 to 1.67 of the lock point's), put band 2 at 597.5 MHz with vctrl at the low hold point there, and kept 5.58 % of overlap over every pair of bands.
At ss the model bench gave 11.89 ps of jitter, with the tune line at 8.32 ps against 7.58, almost none of it from the new devices.
Three faults were met on the way. The pair's drain, tied straight to vpd, sank current from it at ff and 125 °C and forward-biased its drain junction, so its current is now returned through mirrors from vdd. Sharing the compensation pair's mirror put that mirror in triode. A reference made from the constant-gm current across poly ran from 0.415 to 0.762 V over the crossings.
It is not merged yet, because its reference filter of about 51 µs has no short from reset, the ring does not start at code 2 with vctrl at 0.5 V at ss_cold, and slopes up to 1.67 of the lock point's make the Kvco count read high.


Slow-path resistor noise read the sweep's scale
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The noise bench's reduced-core deck named the noiseless frequency output node ``frequency``, the name of the ac sweep's scale vector, so ``wrdata mag(v(frequency))`` wrote the sweep itself as the transfer from every injected resistor current.
Every slow-path resistor (the tune path's V-to-I resistor, the bias, sensing and band bank filter resistors) therefore entered the jitter estimates of the runs before this fix with a transfer of one hertz per hertz of offset, far below the real one, and the band bank gate's 0.18 MHz per mV was read from that transfer.
The node is now ``shift``, and the bench fails when a transfer equals the sweep.

Oscillator
----------

Feedforward inverter set the frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a feedforward inverter of 1.0/0.3 µm (PMOS) against a direct path of 2/0.3 µm,
the ring ran at 764 MHz at tt with the starving devices off (vpd = 1.4 V), so the
band bank had almost no range. The feedforward inverter is now 0.5/0.35 µm and
0.42/0.35 µm, and the ring runs at 400 MHz at tt with vpd at 1.3 V.

Ring at L = 0.3 µm was too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With every ring device at L = 0.3 µm the ring reached only 940 MHz at tt with
vpd = 0.2 V, which leaves nothing for the slow corner. The starving devices keep
L = 0.3 µm for flicker noise, and the switching devices of the direct inverter are
at L = 0.15 µm. The ring now reaches 1.25 GHz at ss with vpd = 0.2 V.

Floor above 600 MHz at ff
~~~~~~~~~~~~~~~~~~~~~~~~~
With a direct NMOS of 1.5/0.15 µm and a feedforward PMOS of 0.6/0.3 µm the ring ran at
637 MHz at ff with no starving current, so 600 MHz could not be reached there. The
direct NMOS is now 0.8 µm wide and the feedforward inverter weaker, which gives
495 MHz at ff.

Short runs read as a stopped ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 15 ns run that timed rising edges 4 to 8 failed below about 550 MHz, and this was
first read as the ring stopping at low starving current. The same happened later at ss
for band 0 at vctrl = 0.5 V, where the ring runs below 380 MHz. The bands bench now
times rising edges 3 to 9 of a 30 ns run, which holds down to about 250 MHz.

Leg switches limited the large legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 0.42/0.15 µm NMOS switches on every leg, the 4, 8 and 16 unit legs were held by
their switches (the PMOS legs sat in triode near vdd) and the top code gave 660 MHz at
tt. The switches now scale with the leg (up to 3 µm), the summing diode is four times
wider, and the top code gives about 1.08 GHz.

Header drop over 40 mV
~~~~~~~~~~~~~~~~~~~~~~
With a main leg of 4 µm and a step leg of 9 µm the header dropped 72 mV with both legs
on. The legs are now 13 µm and 29 µm, which drops 36 mV at 800 MHz and 75 mV more with
the step leg off (tt).

Header middle level too low at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first three-level header (main leg 16 um, middle leg 11 um, up leg 48 um) dropped 56 mV at its middle level at tt and 64 mV at ss, with steps of 36.0 and 35.5 mV at tt.
The lower rail moved the ss band search from code 66 to 70 and Kvco from 89 to 76 MHz/V, so the gain that nulls the ring's supply sensitivity rose from 3.44 to 3.95 (vco_supply, ss).
The up leg is now 98 um, so that the up level needs only about 12 mV of drop, and the middle level sits 48 mV below vdd at tt and 55 mV at ss. A first cut of those legs (18, 13.5 and 100 um) left the up step 6 % larger than the down step at tt, because the ring draws less current at the down level. The main leg is now 17.6 um and the middle leg 13.9 um, which balances the steps within 1 % at tt, ss and ff.

Temperature ignored by the drift sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A sweep that set `option temp` before `reset` ran every point at 27 °C, which showed a
drift of 0.04 %. The temperature must be set after `reset`, since `reset` reloads the
deck's `.temp`.

Band reference drifted with the constant-gm current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At a fixed starving current the ring runs 3.0 % faster at 125 °C and 3.8 % slower at
-40 °C, and the constant-gm current rises by 39 % from 27 to 125 °C. An equal sum of the
two bias currents moved the ring by -8.5 % and +9.7 %. The reference is now 2.45 times
the V/R current less 0.45 times the constant-gm current, which gives -0.7 % and -1.7 %.

Pair tails in triode
~~~~~~~~~~~~~~~~~~~~
With pair sources at 0.19 V the tail mirrors (2/2 µm) ran in triode, so the gain from
vd - vf to the ring followed the tails and not the degeneration resistor. The
constant-gm input diode is now 8/2 µm, the tails 16/2 µm and the pair 10/0.5 µm LVT,
and the gain follows the resistor.

Control vectors lost after reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Vectors made with `let` while a transient plot was current vanished at the next run,
and the sweep failed with an invalid right-hand side. Vectors that outlive a run are
made in the `const` plot (`setplot const`) before the first analysis.

Top band short of 850 MHz at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a band reference of 20 µA the top code at vctrl = 1.3 V gave 837 MHz at ss, and
800 MHz needed code 106 of 127, which leaves little room for band tracking. The
reference weights were raised by 15 % (2.8 times the V/R current less 0.52 times the
constant-gm current), which keeps their temperature balance, but the top moved only to
839 MHz. The top four coarse bands gave the same frequency within 1 %, because at ss
(1.71 V, 125 °C) the leg switches (up to 3 µm) held the legs' drains at 1.5 V and the
PMOS legs ran in triode. The legs are now 2/1 µm a unit, the switches up to 8 µm and the
summing diode twice as wide, and the legs keep 0.8 V across them at the top code.

Ring kept running when disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With both header legs off, a disabled run still showed vddr at 0.8 V and 0.55 V of ring
swing after 300 ns. With vd and vf held at 0.9 V the LVT pair conducted with its tails
off, and its current reached vddr backwards through the master diode, while the 10 pF
decoupling held the rest. The band bank now pulls vpd to vss and the header pulls vddr
to vss while enable is low, which leaves 4 µV on vddr and 4 mV of ring swing (tt).

Leg switches choked at the slow, cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss, 1.71 V and −40 °C the first cut's bank gave 692 to 766 MHz at code 126 and within 0.3 % of that at code 122, so 800 MHz was out of reach (vco_bands bench: 306 to 768 MHz over all bands).
The NMOS leg switches had their sources on the summing node at 0.82 V, so body effect left them almost no overdrive and each large leg was held by its switch.
The switches are now PMOS devices in the legs' sources, driven by inverted band bits, and the reference diode has a matching switch that enable opens.

Standard-threshold master pinched the V-to-I
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the PMOS leg switches the top band reached 983 MHz at ss, 1.71 V and −40 °C, but its Kvco fell to 59 MHz/V, and to 60 MHz/V at code 90 at ss.
A pfet_01v8 diode of 16/0.5 µm needs 1.29 V at 50 µA at that crossing, so vpd sat at 0.33 to 0.55 V, under the V-to-I device's source (vctrl less an LVT threshold, about 0.7 V at the top of the window), which then ran in triode.
The master and the starving devices are now pfet_01v8_lvt (0.82 V at the same point). At 8/0.5 µm vpd still fell to 0.66 V at 800 MHz at the crossing, and at 16/0.5 µm it stays above 0.77 V there.

Narrower V-to-I device
~~~~~~~~~~~~~~~~~~~~~~
Halving the V-to-I device's width to 2 µm, to lower its source, cut its transconductance, and Kvco at 800 MHz at ss fell to about 95 MHz/V. The device went back to 4/1 µm once the wider master lifted vpd.

Ring crowded at 800 MHz at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 0.8 µm direct pull-down the ring gained 28 MHz per band unit around 600 MHz and 13 MHz per unit around 900 MHz at ss, because the unstarved falling edge set a ceiling near 1.2 GHz, so Kvco at 800 MHz was about 108 MHz/V. A 1.2 µm pull-down raised it to about 125 MHz/V while the floor at ff stayed at 519 MHz.

Plain output mirror made the filtered gate steep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bank_gate bench moves the filtered gate by a few mV with a small current across its resistor and times the ring. With the bank's plain L = 3 µm mirror the ring moved 2.83 MHz per mV at 800 MHz at tt, near the 4.6 MHz per mV that the bypass drift showed, against 0.5.
A degeneration of about 3 kΩ under the summing diode and the output gave 0.89 MHz per mV, and about 5.5 kΩ with LVT devices of twice the width gave 0.69. The sensitivity is roughly the ring's frequency times its current exponent over the drop across the degeneration at the lock point, so 0.5 needs about 8 kΩ, whose drop at the top code (about 150 µA) would leave the legs no headroom. Even 5.5 kΩ puts the summing node at 1.59 V at the top code at ss, 1.71 V and −40 °C, and the top band there fell from 1024 to 946 MHz. The bank keeps about 5.9 kΩ, which gives 0.39 to 0.86 MHz per mV over the five corners (0.73 at 800 MHz at tt), and the target stays open.
A 10 kΩ degeneration with a 2/1 µm diode-connected NMOS across it, meant to clamp the drop at the top codes, brought ff to 0.42 and 0.57 MHz per mV at 600 and 800 MHz, but the standard diode's threshold at ss, 1.71 V and −40 °C let the drop reach 1 V there, and the top band fell to 835 MHz. It was not kept.

LVT pull-down at minimum length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench at ss put 88 % of the ring's flicker in its standard NMOS devices (the direct pull-down alone 50 %). The same devices as nfet_01v8_lvt at L = 0.15 µm raised the floor at ff to 625 MHz, above 600. A 2.0/0.3 µm LVT pull-down kept the floor at 502 MHz but cut the top at ss, 1.71 V and −40 °C to about 850 MHz. The pull-down is now 1.2/0.25 µm LVT (530 MHz floor at ff, 947 MHz top at the crossing).

Ring ran slower when cold after the LVT changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With LVT starving and pull-down devices the vco_drift bench, now fed by the bias block itself, read −7.6 % at −40 °C and +5.4 % at 125 °C at tt with the first cut's weights (2.8 times the V/R current less 0.52 times the constant-gm current). The LVT devices lost the first cut's negative temperature slope, and the V-to-I's current at vcm falls by about a fifth when cold, as its LVT threshold and its poly resistor both rise.
Doubling the constant-gm share (3.3 and 1.04) gave −5.9 % and +3.0 % at tt, and tripling it gave −5.3 % and +4.7 %, because the 1/1 µm PMOS mirror that subtracts the constant-gm share left saturation when hot. With that mirror at 4/1 µm, 3.5 times the first cut's share gave −3.3 % and −1.5 % at tt, −3.8 % and −3.1 % at ss and −4.1 % and +1.2 % at ff, and 4 times gave −2.5 % and −2.8 % at tt, −3.0 % and −4.5 % at ss and −3.5 % and +0.4 % at ff. The constant-gm current's law is convex and cannot match both ends, and each step of share also multiplies the bias block's noise into the bank. The bank keeps 3.75 times the first cut's share (4.25 and 1.95), which gives −2.9 % and −2.2 % at tt, −3.4 % and −3.8 % at ss and −3.8 % and +0.8 % at ff, and the drift stays open. LVT feedforward PMOS devices, tried against the cold end, put the floor at ff at 1135 MHz.

Short V-to-I resistor took a false operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the vco_bands bench at ss, coarse bands 7 and 13 read 466 MHz at vcm, below band 0, while their neighbours lay on the line. An operating point of band 13 alone showed the V-to-I's source at 27.7 kV, so the V-to-I carried nothing for the whole run. The V-to-I resistor was a 3.3 µm xhigh_po_0p35 body, the same short-resistor trap as the bias block's (see `False operating point from a short xhigh_po resistor`_), and the first cut's 2.6 µm resistor carried the same risk. The V-to-I resistor is now xhigh_po_1p41 at 16.5 µm (24.4 kΩ) and the bank's degeneration xhigh_po_5p73 at 16.6 µm (5.9 kΩ), and the V-to-I's source sits at 0.24 V in the same operating point.

V-to-I off at the bottom of the window (not fixed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The V-to-I's LVT input has its threshold near 0.61 V at ss and -40 C, so the tuning slope at the Kvco count's low hold point is 0.53 of the slope at vcm there, and at ff, 1.89 V and 125 C its current at vcm helps hold the lowest band at 667 MHz.
A V-to-I with a native input (nfet_03v3_nvt, 0.5/0.9 um) in a flipped follower, forcing vctrl less a bias-derived reference of about 0.5 V across its resistor, made the current rise from the bottom of the window and gave hold-point slopes of 0.82 to 0.96 of the lock point's at every corner and crossing, Kvco of 111 to 248 MHz/V and counted codes of at most 51 (vco_bands, commit b09f2c6). Its first sizing took 3 to 8 ns to follow a 50 mV step, and a 20/0.35 um LVT feedback PMOS leaked its sense node to vdd at ff and 125 C, which doubled loop currents and an 8/0.5 um feedback device with a 5 uA standing load mended.
In the clean sign-off run of commit 701f130, however, the model bench put the tune path's line of the jitter estimate at 14.17 ps at ss, 25.81 ps at tt and 29.23 ps at ff, against 7.6 ps at ss before, and the estimate at 16.42 ps at ss. The small native devices and the reference chain carry that noise straight to the starving line. The tune path went back to the LVT-input V-to-I, and the lowest band at ff, 1.89 V and 125 C still starts above 600 MHz (628 MHz with the native input, so that change did not reach it either).

Second native V-to-I raised the bias line (not taken)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 5 V native input (nfet_05v0_nvt) whose offset tracks temperature through the compensation pair's mirror, with the pair's tails halved, held the slope at the low hold point within 0.99 and 1.03 of the lock point's at ss_cold and 0.86 and 0.90 at ff, 1.89 V and 125 C, where band 2 reached 565 MHz with vctrl held at 0.63 V, but left 0.67 at the high hold point of the 800 MHz band at ss_cold, where the native input leaves saturation near the top of the window.
The offset device hangs on the bias block's tail line, so in the model bench at ss the bias line of the jitter estimate rose to 4.82 ps (1.50 before), the bank's to 3.55 ps and the total to 12.24 ps against 12, with the tune path's line at 7.76 ps (standalone runs of branch commit b2afd65).
A degenerated offset device took the bias line from 9.13 ps at its first cut to that figure but not under it, so the design was not merged and the LVT-input V-to-I stays.

Band bank output out of saturation when slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss, 1.71 V and -40 C the 64/3 um output device over 5.8 kOhm had Vds 0.071 V against Vdsat 0.198 V at code 102, and the summing node rose to 1.5 V and starved the legs, so the bank's current stopped near 114 uA from code 86 up. The output mirror is now 320/3 um LVT over about 3.3 kOhm, which leaves 0.372 V at code 66 and 0.074 V at code 110 there (bank_headroom, commit 0d1107c).
The 3.3 kOhm was first one xhigh_po_5p73 body of 9 um, about 1.6 squares, and a transient operating point at tt settled with the ring at 1435 MHz at code 42. It is now two 18.5 um bodies in parallel, and code 42 reads 895 MHz, between its neighbours.

Bank line above its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss the bank's line of the jitter estimate was 3.12 ps and the bias line 1.37 ps, 3.41 ps together against 3 ps.
A split by device put the bank's share on the output device's flicker (1.83 ps) and its degeneration's thermal noise (2.17 ps), and most of the bias line on the constant-gm core, which reached the ring through the subtraction.
The bandgap's resistors now make ivr_band mostly VBE/R, the bank takes 2.29 times that falling current with no subtraction, and its degeneration is about 4.9 kOhm, which gave 0.56 and 2.59 ps (2.65 ps together) and a total of 10.73 ps (model bench at ss, commit f67aa9e).
Doubling the degeneration to about 6.6 kOhm left the highest code in use at ss_cold 53 mV above saturation and compressed its steps to 0.84 to 0.90 of nominal, so 4.9 kOhm was kept.
The ring's drift at a fixed band with this one-sign law is still past 2.5 % at one end at ss, ff and ff_hot (pending ``ring_drift_ff``).

Headroom bench read its own figures from the wrong plot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first runs of bank_headroom computed their figures in a transient or operating-point plot that the echo in the constant plot could not see, so they printed an earlier value while the runner flagged the error lines. The vectors are now made in the constant plot and set by index, and the filter's nodes are saved.

Gate filter corner with a standard-threshold capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the filter resistor at 1.6 MOhm and eight 10/10 um nfet_01v8 capacitors, the bank's gate filter had its corner at 13.2 kHz at tt, because the capacitors sit near their threshold with the gate at 0.5 to 0.8 V. Ten LVT capacitors of 10/10 um and a resistor of about 2.3 MOhm give 6.7 to 8.6 kHz over the corners (bank_gate). The model bench at ss then put the bias line of the jitter estimate at 1.38 ps and the bank's at 3.17 ps, from 10.8 and 6.4 ps.

Temperature lost on reset
~~~~~~~~~~~~~~~~~~~~~~~~~
The first leakage checks of the bank at 125 C set the temperature with option temp before alterparam and reset, and ran at the corner's own temperature, since reset reloads the deck's .temp. The temperature is now set after reset.

Bands bench
-----------

Sensing average left at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first bands runs read the ring 0.5 % fast at tt (797.1 against 793.1 MHz at code 38 and vcm), because C_avg held the operating point's vn, 9 mV above the running vn, for tens of microseconds, and the amplifiers turned that into a shift of vd and vf of about 0.45 MHz per mV.
The bench now presets vn_avg and vddr to the running levels found by earlier runs at the same vctrl, and reruns any point whose sensing copy ends more than 2 mV off.

Failed operating point ran on silently
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the divider's clock input left on a lone wire capacitor, gmin and source stepping both failed, yet ngspice ran the transient from a state with the sensing bias off and exited 0, and the ring read 463 MHz instead of about 970 MHz.
Every run's operating-point messages and working state are now checked, a second method is tried, and the bench fails when neither reaches the working state.

Ring settling after the operating point (not fixed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss, code 2 and 0.5 V the ring falls 0.5 % over its first eight cycles (434.5 to 432.3 MHz) with vddr and vpd preset, and the cause has not been found.
The bench prints the change across its counted window, 0.13 % or less at tt, ss and ff.

Sensing block and amplifiers
----------------------------

Input pair flicker noise
~~~~~~~~~~~~~~~~~~~~~~~~
With a standard-threshold NMOS input pair (W = 34 µm, L = 0.5 µm) the chain measured
26 nV/√Hz at 200 kHz and a flicker corner near 820 kHz at tt. The pair's 1/f noise
dominated, since the kit's nfet_01v8 carries far more flicker than its LVT variant.
The pair is now nfet_01v8_lvt, which brought the corner under 200 kHz.

Poly resistors are silent in .noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The body of the kit's xhigh_po resistor is a behavioural element, so ngspice gives it
no thermal noise and the first noise figures left the load and filter resistors out.
The noise testbench now injects a current across each resistor in turn and adds
4kT/R times the transfer to vd - vf, with R read from a stand-alone copy.

Tail in triode with a standard PMOS divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A pfet_01v8 diode put vn at 0.74 V, which left the amplifier tail node at 0.1 V and
its legs in triode, so the trim law was wrong. The diode is now pfet_01v8_lvt
(W = 4 µm, L = 2 µm, 100 units), which puts vn at 1.19 V at tt.

Sink and reference noise
~~~~~~~~~~~~~~~~~~~~~~~~
The 10 µA reference diode's noise, mirrored five times, and the sink's own noise gave
5 nV/√Hz at vn alone. The sinks now have source degeneration in kit poly, and the
gate line has a 4 MΩ, 10 pF filter that sense_short bypasses so that it still settles
within reset.

Bypass switch could not pass the gate line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A lone NMOS bypass has almost no overdrive at the 1.1 V gate line, so the line was
still 0.1 V low when sense_short opened and vn drifted 26 mV during the hold.
The bypass is now a transmission gate, and vn_avg settles to vn within 3.3 µs of the
supply ramp at tt (4.2 µs at ss).

High-pass corner of the copy alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 1:100 copy at 0.5 µA has a diode transconductance near 20 µS, which puts the corner
above 100 kHz with 25 pF. A 1.3 MΩ xhigh_po resistor in series with the copy sets the
corner at 3.6 to 6.1 kHz over the corners.

Noise at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~
With 50 µA in the divider and a 58 µA tail at code 15 the floor was 12 nV/√Hz at ss,
where the testbench holds the bias currents at 10 µA while kT rises. The divider now
runs 100 µA and the tail 72 µA at code 15, for 9.8 nV/√Hz at ss and 0.88 mW at tt.

Input headroom at the fast, hot, low-supply crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ff, 125 °C and 1.71 V the LVT divider puts vn at 1.33 V, while the amplifier with
its output at vdd/2 kept its gain within 10 % only up to 1.25 V, because the input
pair's drain sits at the output level. The load divider now sets the output at
0.52 vdd, which moves the top of the range to 1.30 V (code 0) and 1.35 V (code 15).
The gain at vn there is still 5 to 7 % below its value at 1.2 V, and this case is
kept as a crossing run.

False operating point of the range load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the split load in res_xhigh_po_0p35 (L = 1.447 and 1.565 um a segment), the operating point at ff in the high range put vf at -0.92 V with 3.5 mW drawn, and the high range gave less gain than the low one.
The same load in res_xhigh_po_0p69 (L = 2.85 and 3.09 um) found the same state. Both are the voltage coefficient of a short xhigh_po body, which lets ngspice converge on a solution far from the working one.
The four load segments are now res_xhigh_po_1p41 at L = 7.05 and 7.64 um, with the same resistance, and every corner finds the working point.

Noise of the first range cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut of the two-range amplifier had 0.36 uA units, a 60 uA tail at code 15 and a 4.3 kOhm load in the low range, for 0.79 mW at tt. Its noise at the top code of the low range rose to 10.3 nV/sqrt(Hz) at ss (5 MHz floor), against 9.8 before, because the pair's transconductance fell with its current.
The units are now 0.42 uA (70 uA at code 15) and the load 3.8 kOhm, which brings the floor back to 9.9 nV/sqrt(Hz) at ss for 0.87 mW at tt.

Testbench traps
~~~~~~~~~~~~~~~
The block runner fails any run with an output line that starts with "error", so a
measurement named error_short stopped the hold testbench. A reset after
"option temp=125" in a control block restores the header's temperature, so the hot
pass of the hold testbench sets the option without a reset.

Bias
----

Short LVT mirror devices
~~~~~~~~~~~~~~~~~~~~~~~~
With pfet_01v8_lvt mirror devices of W = 40 µm and L = 4 µm, an output moved by 2.3 %
as its node went from 0.4 to 1.2 V at tt, against 2 %. The LVT device has more
drain-induced barrier lowering than the standard one at the same length. The V/R
mirror now uses L = 8 µm and a series switch, and moves by 0.15 % at tt.

Slow constant-gm settling after enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the LVT mirror devices (W = 40 µm, L = 8 µm) also on the constant-gm gate line,
gm_pbias carried six gates of 320 µm² each and the constant-gm outputs took 2.6 µs to
settle within 1 % at tt. The constant-gm mirror is now pfet_01v8 with W = 40 µm and
L = 4 µm, which has half the gate area and still moves by under 1 % over 0.4 to 1.2 V.

Start-up held the core at 1.6 µA at -40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At tt and -40 °C the operating point had the start-up node high and the core at
1.6 µA. The release device (W = 1 µm, L = 1 µm) could not pull the start-up node
below its pull-up at the core's gate voltage, so the kick kept feeding gm_nbias. The
release device is now W = 4 µm, L = 0.5 µm, the pull-up is 20 µm long, and the kick
pulls gm_pbias to vss instead of feeding gm_nbias.

Kick into gm_nbias throttled itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
While the kick still fed gm_nbias, gm_nbias rose to 0.54 V at once, which half
released the start-up node, so the kick slewed the PMOS gate line at 0.7 V/µs and the
outputs took 2.9 µs to settle. With the kick on gm_pbias to vss they settle in
0.75 µs at tt.

False operating point from a short xhigh_po resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the constant-gm resistor as res_xhigh_po_0p69 at L = 2.7 µm, the operating point
at tt came out with the core at 0.4 µA and gm_source at 1e8 V, and a transient from it
stayed wrong. The kit's voltage coefficient makes the body resistance fall toward
zero and below at a few tens of volts on a short resistor, so ngspice can converge on
a solution there. The resistor is now res_xhigh_po_2p85 at L = 12 µm.

Leakage when fast and hot
~~~~~~~~~~~~~~~~~~~~~~~~~
With enable low, the LVT V/R mirror leaked 12.6 nA at ff, 1.89 V and 125 °C, against
10 nA. A series pfet_01v8 switch at L = 0.15 µm still let 11.8 nA through. The switches
are now W = 8 µm, L = 0.35 µm, and the leakage is 0.02 nA there.

Trapezoidal ringing at the series switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The node between a V/R mirror device and its series switch has a time constant of
about 0.1 ns. With a 5 ns maximum step the output current rang point to point by
±20 % after the enable edge, so the settling time read as the whole run. The enable
and power-up testbenches now use a 0.2 ns maximum step.

V/R follower headroom when slow and cold (not fixed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss, 1.71 V and -40 °C the LVT reference diode needs 0.9 V, which with vcm at
0.855 V leaves the follower in triode, so icp times the filter resistance is 5 % low
(0.211 of vdd against 0.222). The ss, tt and ff corners and tt from -40 to 125 °C are
within 0.7 %. No mirror size fixes this, because the diode voltage plus vcm exceeds the
supply. Driving the mirror gate from the amplifier without a follower would remove the
limit, and it has not been tried.

Hold taps too weak to settle C1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the Kvco count's hold levels taken from the vcm string's own taps (six units of 22.5 kOhm), the held C1 settled with a time constant of 1.1 us at tt and 1.4 us at ss, so no hold step reached 1 mV within the 4 us wait, and vcm moved by up to 28 mV at ss while an outer tap charged C1 (filter_hold block bench).
Since vcm also sets the pump's and the band bank's V/R currents, the ring moved during the count. The string's units are now about 5.6 kOhm (L = 1.75 um), which settles every step within 3.1 us at ss and keeps vcm within 0.1 mV, for about 50 uW more bias power (0.251 mW at ss).

Bias string expression out of range at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss the operating point of filter_hold overflowed a body expression of a bias xhigh_po resistor ("out of range for ^") and fell back on gmin stepping, which the deck runner counts as an error.
A .nodeset of vctrl and the filter's zero node at vdd/2 avoids it. Note also that mult on an xhigh_po resistor changes nothing in ngspice, since the kit's model ignores it, so a resistor is scaled by its L.

Bandgap start-up from a weak injection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first bandgap for ivr_band had only a 0.25 uA injection from the constant-gm line into the unit emitter to leave its zero state. At tt and 125 C the operating point stayed there (unit emitter at 0.07 V, ivr_band 4 nA), because that current through the 120 kOhm VBE resistor cannot lift the amplifier's inputs to the pair's threshold.
A kick device now pulls the gate line low while the amplifier's input is low, and releases once it is up.

Bandgap resistors with a false operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the bandgap's five resistors in xhigh_po, ngspice found operating points with vb at 188 V (tt, 27 C), -181 V (ff_hot, 27 C) and 2e15 V (tt, 125 C), even with the PTAT resistor at 5.73 um by 38 um, because the voltage coefficient of the xhigh_po body lets the resistance fall through zero at large voltages.
With the kick alone, ff_hot at 27 C also rested at 3.6 uA with both transistors off, where va equals vb along the resistors alone and the kick had already released.
The resistors are now res_high_po_0p35, which has no voltage coefficient in the kit, and the 0.25 uA injection is back beside the kick, so that va lies above vb wherever both transistors are off. Every corner and temperature of the bias benches then finds the working point.

Off switch leaking into the bandgap gate line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a minimum-length PMOS (1/0.15 um) holding the bandgap's gate line off, ivr_band moved -0.056 %/% with vdd at ff_hot, and the ring 0.024 %/% in bias_supply, against 0.006 to 0.027 %/% at the other corners and crossings. The switch's leakage at ff and 125 C flows into the gate line and depends on vdd, and the amplifier corrects it only to its offset.
With the switch at L = 1 um the sensitivity of ivr_band at ff_hot is under 0.001 %/%. Moving the amplifier's inputs nearer the output's drain level (half the level shift) changed nothing, and neither did removing the kick or the injection.

Enable bench read integration error as settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the bandgap in the bias cell, bias_enable read a settling time of the whole 4 us at tt (27 C), at ss (-40 and 27 C) and at ff (-40 C). icp and ivr_band crept by 0.1 % a microsecond with every node voltage fixed to 1 uV, and their last point jumped by 1 %, which the bench takes as the final value. The same run with Gear integration sat on the operating point from 3 us on, so the creep is trapezoidal error in the branch currents.
The enable bench now limits its step to 0.1 ns, which leaves under 0.1 % of that error.

Supply bench traps
~~~~~~~~~~~~~~~~~~
The first bias_supply runs printed 90 %/% for icp, because a control vector named icp was read as the node icp while the transient plot was current; its vectors now end in _level. At ss_cold the ring runs near 730 MHz on its top band at vcm, so 40 periods did not fit the 60 ns run and the deck now times 30. At ff one operating point of the eight runs overflowed the body expression of the V/R string's R8 under gmin stepping, and the runner failed the deck; node sets on vcm and the string's taps avoid it. bias_static met the same overflow at ss in its swept cell and now sets the same node sets on both cells.

Bandgap noise in the jitter estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With ivr_band on the bandgap, the model bench at tt gave 30.0 ps of jitter against 22.5 ps before, with the bias block's share at 20.2 ps against 5.7. The bandgap's amplifier and PTAT resistor work against only ln(8) VT, about 54 mV, where the V/R current worked against 0.9 V, so its current noise is several times larger, and its loop passed that noise up to about 7 MHz.
A pair four times larger (16/2 um) gave 19.9 ps, so the noise is mostly not the pair's flicker. A copy of the V/R converter driven from the bandgap current across a 90 kOhm resistor, filtered by 100 kOhm and 6.8 pF, kept the noise off but followed vdd by 0.17 %/% at tt and 2.0 %/% at ss_cold, because its follower runs out of headroom and its diode-connected mirror input does not see the output's drain voltage. A .noise run of the bias block alone puts the remaining excess between 10 kHz and 1 MHz (60 against 38 nV/sqrt(Hz) at ivr_band's diode at 100 kHz, tt), where the band bank's filter passes it. In that run, four times the area of the amplifier's pair (64/8 um), its loads (16/8 um), the core mirror and ivr_band's device (80/16 um) or the transistors (four and 32 units), or leaving out the kick and the injection, each moved the noise at 100 kHz by under 3 %, so its source is not found yet.
About 100 pF from the gate line to vdd puts the loop near 0.6 MHz and gave 14.4 ps (26.4 ps in all). With the gate held by an ideal source the .noise run falls to 37 nV/sqrt(Hz), the V/R current's level, so the excess is the bandgap's own white noise (its transistors' shot noise, its resistors and its amplifier) inside that loop. The core now runs 20 uA a branch, mirrored down to ivr_band, with 24 units against one for 82 mV of VBE difference, which gives 46 nV/sqrt(Hz) at 100 kHz and 9.5 ps in the model bench (24.1 ps in all).

Supply bench read the ring with vn_avg off vn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The supply bench's first runs at tt, ss and ff (2026-12-25) started the trim and the ripple from 60 ns free runs with sense_short closed, and their states held vn_avg 35 mV under the running vn at tt.
C_avg charges through the closed short over hundreds of ns, while vn moves as soon as the ring runs, so the held step and the ripple met a 35 to 46 mV offset at the amplifiers, and the ring drifted 4 MHz over the 5 us run (fit residual 60 to 99 ps rms).
Each free run is now repeated from its own end with vn_avg preset to its running vn until they agree within 1 mV, and the ripple run starts with C_avg at the sensing copy's running level: at tt the trim moved from code 13 to 9, band 42 at vcm from 798.9 to 811.7 MHz, and the residual fell to 4.4 ps.
The core runs' band search opens sense_short 1 ns after the start and reads the ring with the same offset, so it keeps band 42 at tt where the logic, with the short closed, keeps band 38 (pending ``band_search_sensing_average``).

Supply bench's operating point at ff and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the filter's hold gate in the deck, gmin and source stepping left vcm at -3.3 V at ff, 1.89 V, 125 C (band 66), and a 1 GOhm node shunt, now the bench's last method, found vdd/2.
With the tune pair's mirror on vddr every method settled at band 18 with vcm at -3.1 V, the vcm string's short xhigh_po units far outside the rails; node sets on vcm and its taps at their nominal levels now find the working state with each method (supply bench at ff_hot_high, commit d4f1e82).

Compensation mirror on vdd, outside the trim's step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the pair's mirror (MPD, MPS) sat on vdd, so vdd reached vpd outside the trim's step on vddr; at ff, 1.89 V, 125 C with low resistors and capacitors the rows gave 0.482, 0.478 and 0.485 %/% after trim (supply bench, standalone, on the mirror-on-vdd state before commit 1ecfc69).
Fix: the mirror is LVT 8/1 um on vddr, and the header's legs are 8.5 % wider for its 40 uA.
Run: that case gives 0.125 to 0.182 %/% at trim 1 (clean run of commit d88d5f2). At ff the trim found at 125 C moved from 6 to 1 and at -40 C from 8 to 7, so the case at -40 C with the 125 C trim rose from 0.080 to 0.164 %/% (sign-off run of commit 53c9753) to 0.351 to 0.384 %/% (clean run of commit d88d5f2), at the limit, and the rows fail at 125 C with the -40 C trim (pending ``trim_temperature_drift``).

Compensation tail copied from the ring's master current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A trim found at one end of the temperature range left 31 to 53 % of the ring's need uncompensated at the other end, because the amplifiers' constant-gm tails rise 1.8 times from -40 to 125 C while the need falls to 0.64 to 0.78 of its cold value.
The first attempt fed the tails from copies of the ring's master current (branch tempcomp, commit 5476927): the miss fell to 17.6 to 30.4 % at vcm, since that current falls only to 0.80 to 0.86 when hot, and reached 55.4 % across the window monitor's range, where the need rises with vctrl at ss and falls at ff.
It is not merged. A tail that follows a single current cannot meet 3 % there, so the next attempt is a weighted sum of the constant-gm and master currents, with the logic stepping the trim as it tracks the band.
The same runs found sense_ac's range-0 gain at ff, 125 C peaking at code 12 (2.05) and falling to 1.88 at code 15, so the trim is not monotonic there (pending ``trim_temperature_drift``).

Detector, pump, filter and monitor
----------------------------------

Pump bias with a zero-current state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first pump took its cascode bias currents from vbp, while vbp itself needed the cascodes on.
The operating point needed long gmin stepping, and a real start-up could rest with no current.
The vcasn and vcasp diodes are now fed from the rails through xhigh poly resistors.

Gate-line charge shifting the bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each up edge returned about 40 fC from the up gate line into vbp, which rose 4 mV and cut the up current by 6 % for the whole pulse.
The 10 pF decoupling recovers in about 17 ns, far slower than a pulse.
Each gate switch now drives a dummy MOS capacitor in antiphase, so the bias node sees little net charge.

Cascode mid node starving the turn-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With static cascodes the node between source and cascode drifted between pulses.
At turn-on the source first recharged it, and the output current started about 500 ps after up.
The cascode gates now switch together with the source gates, so the mid node holds its on voltage while the leg is off.

Cascode length against speed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cascodes of L = 0.15 um left 5.5 % up/down mismatch at out = vdd - 0.5 V at ff.
At L = 0.4 um the mismatch fell to 1.1 %, but the current reached only 45 to 70 % of its value 300 ps after the edge.
L = 0.25 um, with cascode drivers scaled to each leg, gives at most 1.9 % and about 94 % at 300 ps.

Reset overlap too long
~~~~~~~~~~~~~~~~~~~~~~
The first reset delay used L = 0.5 um inverters and gave a 916 ps overlap.
Minimum-length stages give about 340 ps at tt.

Detector start state
~~~~~~~~~~~~~~~~~~~~
At the operating point both slave latches sat at 0.9 V and resolved with dn set.
The detector then paired each fb edge with the next ref edge and reported a 19 ns lag every cycle.
The cell has no reset input, so benches start both flops cleared with .ic, and the top level must do the same or hold fb low until ref has toggled.

Slow DC sweeps of the pump
~~~~~~~~~~~~~~~~~~~~~~~~~~
DC sweeps of the output took over 100 s, with gmin stepping at almost every point on the floating nodes of the off legs.
The current bench now ramps the output at 0.1 V/us in a transient and runs in about 8 s.

Comparator memory from the output latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first monitor drove its set-reset NAND latch straight from the regenerating nodes.
The gate load of the latch depended on the held state, so each comparator kept its last decision until the input was more than 20 mV past the threshold.
Equal inverters now buffer both nodes, and the offset at tt is under 2 mV.

Kickback onto vctrl
~~~~~~~~~~~~~~~~~~~
With the comparator inputs on vctrl, every ref edge stepped vctrl by 7 mV, a square wave at the reference rate that would show as a reference spur.
A 100 kOhm poly resistor and 1.5 pF now isolate the comparators, and the ripple is below 0.4 mV.
The filter delays the trip by about 11 mV on a 25 mV/us ramp.

Monitor's input branch inside the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The 100 kOhm and 1.5 pF that isolated the comparators hung a branch as large as C2 on vctrl, with its pole near 1 MHz, inside the loop's bandwidth, while the model read R, C1 and C2 from the filter cell alone.
An .ac run of the core at vctrl with the pump idle (``benches/impedance.py`` at commit 0f7a030, schematic) fitted the branch at 100.9 kOhm and 1.49 pF at tt, and put 399 fF beyond the filter at 2 MHz (26.5 % of C2) at tt, 338 fF at ss and 484 fF at ff.
With it the model's bandwidth at N = 16 fell from 2.06 to 1.63 MHz at tt, 1.96 to 1.57 MHz at ss and 2.22 to 1.75 MHz at ff, its peaking rose to 1.30 to 1.34 dB, and its 1 ns phase step moved by 10.6 % of its peak at each corner.
The comparators now sit behind followers, so vctrl sees only two gates, and the model takes the impedance at vctrl from the core's own .ac run at each corner (see `Follower outputs kicked vctrl`_ and `Negative input conductance of the followers`_).

Follower outputs kicked vctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first follower monitor left 2.4 to 3.6 mV peak to peak on vctrl at tt (monitor_kickback, commit dd724d4 before its output capacitors).
The latch's kick at each rising ref edge swung each follower's output by about 280 mV, and that reached vctrl through the follower's gate-source capacitance.
A 100 fF MIM capacitor on each follower output holds the kick to 0.10 to 0.50 mV at tt, ss, ff and the four crossings.

Negative input conductance of the followers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 130 fF on the follower outputs and about 2 uA in each follower (commit dd724d4), the monitor's input read -56 MOhm at 2 MHz at ss and -72 MOhm at tt (monitor_load), because a follower that lags its gate turns its gate-source capacitance into a negative conductance.
Twice the follower current, 1.5 um wide followers, 100 fF outputs and the PMOS followers' wells on vdd (so that their gate-to-well capacitance no longer rides on the output) bring the smallest magnitude to 174 MOhm, at ss and 0.6 V, with 9.3 to 10.0 fF of input capacitance at every corner and crossing.

Flat spot near zero at ff
~~~~~~~~~~~~~~~~~~~~~~~~~
With about 280 ps of overlap at ff, the net charge changed by only 0.08 fC between -20 ps and 0 ps, a local gain of 4 fC/ns against 20.
Two more delay stages lengthen the overlap to 325 ps at ff, but the flat spot remains, at 2.6 fC/ns from -20 ps to 0 ps.
Most of it was the bench's own time step. The same circuit run with a 4 ps maximum step and reltol = 1e-4 gave 22.5 fC/ns from -20 to 0 ps and 20.5 fC/ns from 0 to 20 ps at ff, where a 10 ps step had given 25 and 18.5.
The charge bench now takes 5 ps steps with reltol = 1e-4 and phase errors 25 ps apart, and prints the slope of each interval as a ratio to the measured Icp.

Bench edge order at large phase error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At -8 ns the first fb edge fell before time zero, and at ff the detector paired the edges the wrong way round, reporting +237 fC instead of -160 fC.
The clocks now start at 10 ns, so the first edge of either input is always inside the run.

First pulse of a newly selected leg
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A run at ff that holds dn high for 40 ns with the code off, clears the detector, turns the code on and then pumps with the reference 0.5 ns late (as the loop bench's transistor run does) showed the first cycle 1.9 fC short of the later ones with the five-bit pump at code 16, and 3.2 fC short with the withdrawn six-bit pump at code 32.
In both, a deselected leg's source still switched with the shared gate line while its cascode stayed off, so its inner node sat at a rail level that differs from the one a selected leg rests at.
Every leg now has a second cascode into its rail (vdd for the down leg, vss for the up leg), which carries the pulse while the code leaves the leg off. A leg's inner node then runs the same whether or not it is selected, and the first cycle after the code turns on differs from the later ones by -0.20, +0.36 and +0.19 fC at tt, ss and ff (pfd_charge at code 32).

Six-bit pump, slow gate line at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the rail cascodes added and the first cut's switches, the up leg reached only 53 % of full current by the end of its reset-wide pulse at ss, and the slope of charge against phase error was 1.23 to 1.70 times Icp over ±100 ps (1.08 to 1.41 at ff).
The 4 µm up gate switch had both halves in weak inversion near vbp (0.86 V at ss), so the gate line was still 0.1 V above vbp 500 ps after the edge. The detector's 1.68 µm output drivers also drove 24 leg gates on each of upb and dnb, and their edges took about 200 ps.
The switches now have LVT n halves and are 12 µm (up) and 6 µm (down) wide, and the detector's drivers are three times wider. The up leg then reached 97 % at ss.

Inner nodes charged after the cascodes turned off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the faster switches, the static phase offset was -106 ps at ss and -91 ps at ff, and the slope 1.07 to 1.17 times Icp.
The 1 µm devices that park the gate lines let the cascodes turn off first, and the sources kept charging their inner nodes (up_mid rested at 1.69 V at ss against 1.40 V while running). That charge came out through the cascode on the next pulse, 2.3 fC of net up charge per cycle.
The park devices are now 6 µm (up) and 3 µm (down), so the sources turn off first. The offset fell to -25 ps at ss.

Detector gain above one near zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The slope was still up to 1.10 times Icp at ss, while the gain over ±1 ns was 1.01.
A run of the detector alone with capacitive loads showed the up output rising 5.4 ps later when both flops set together than when they set 100 ps apart, so the difference of the pulse widths was about 1.06 times the phase error. The reset gate's output step reached the flops' state nodes through its gate capacitance when both inputs rose together.
Each state now drives the heavy upb and dnb drivers through two inverters, and the reset gate is a NOR of separately inverted states (with one delay stage fewer), which brought the slope at ss to 1.00 to 1.07.

Up bias line left high by each up edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ff the up leg then gave 18.3 µA in a 4 ns pulse against 20.1 µA from the down leg, while the two matched within 1 % at DC, and the slope fell to 0.84 times Icp between 75 and 100 ps.
Each up edge left vbp 7 mV high, since the wider switch and park device return about 70 fC more to vbp than the balance device took back, and vbp recovers over about 25 ns.
The up balance device is now 12 by 2 µm and the down one 1.4 by 1.5 µm, which gave 20.6 and 20.8 µA and a slope of 0.91 to 1.09 at ff.
The balance device is a MOS capacitor, so it does not track the line's charge over the corners. At ss it now takes back too much, which leaves the up leg 4 % above the down leg in pulses (21.6 against 20.7 µA), and the static phase offset there grew from -25 to -60 ps. This is open.

Half-unit leg of one long device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A half-unit leg (cp0) of single 0.42 by 0.6 µm devices left up and down 4.8 % apart at code 19 at ss, against at most 1.1 % at even codes, because the long PMOS gave well under half the unit's current.
The half unit is now two unit devices in series in each leg, and every code from 16 to 63 is within -1.1 to +0.4 % at ss (cp_current).

Late leg read through the early leg's turn-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_cold (ss, 1.71 V, -40 °C) the charge bench first read the late up leg at 84.6 % of full current, while a probe of the up cascode's own drain current showed the leg at full current before its pulse ended.
The bench averaged the net current over the last 100 ps before the late leg's output fell, and at that crossing the early leg's output falls 16 ps sooner, so its turn-off burst lay inside the window.
The window now ends 20 ps before the earlier of the two falling edges, which reads 94.3 % there.

Slow-cold crossing (not fixed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_cold the slope of charge against phase error reaches 1.12 times Icp between 50 and 75 ps, the static phase offset is -96 ps and the first cycle after the code turns on is 1.08 fC short, while tt, ss, ff and ff_hot meet every row (pfd_charge).
The cause has not been probed yet. The up balance device (see `Up bias line left high by each up edge`_) does not track the gate line's charge over the corners, and a balance that does, such as a copy of the switched up source, is the next step.

Pump cascode bias pulled by the legs' switching
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop bench's settling run at tt on the merged design (six-bit pump, code 32) ended at 94.6 ps of lock error, and its phase offset was still growing by about 7 ps every 120 ns after 2 µs while vctrl stayed within 0.1 mV.
The pump's cascode gate lines vcasn and vcasp, each set by a 286 kΩ resistor into a long diode (2.8 µA) with about 10 pF of decoupling, moved by 0.14 and 0.16 V over the whole 2.5 µs as the legs' switching pulled on them, and the up and down legs drifted apart in pulses, so the charge balance point moved and the loop followed it.
A quarter of the resistor alone still left a drift, and a sixth of the decoupling made it larger.
Ten copies of each resistor and diode (about 28 µA each, the same current density, so the same levels) hold both lines within 0.2 mV over the run, and the settling run's offset then follows the loop's own slow tail from the filter zero (R C1 = 1.2 µs).

Pulsed charges parted by the legs' edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The detector and pump hold a static phase offset of -54 ps at tt, -62 ps at ss, -47 ps at ff and -99 ps at ss_cold, where the net charge per cycle crosses zero (pfd_charge on the schematic of commit 41e0b51).
Integrating each selected leg's cascode current over the zero-error cycle gave the up pulse 14.5 % more charge than the down pulse at tt and 21 % more at ss_cold, while in 4 ns pulses the down leg is the larger (19.53 against 18.90 uA at ss_cold), the detector's two widths agree within 2 ps and vbp and vbn move by under 5 mV.
So the offset does not come from the balance devices on the gate lines, as first thought, but from the legs' edges.
Between pulses the up leg's inner node rests near vdd (1.75 V at ss_cold against 1.53 V while running), so each up pulse starts with an overshoot to 27 to 31 uA.
The down leg reaches 10 uA about 105 ps later after its edge than the up leg at ss_cold, because its cascode gate creeps from 0.85 to 0.93 V through an NMOS pass gate that has little drive near vcasn.
A trial with static sources and antiphase output and rail cascodes matched 4 ns pulses within 0.5 %, but left +18 % at ss_cold and -19 % at tt from the cascode gates' timing alone, and it was not kept.

Inner nodes parked at a replica's level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A second attempt parked each leg's inner nodes between pulses at the inner node of a four-unit replica stack, through minimum-size devices gated by up and dnb.
It moved the static offset from -99 to -43 ps at ss_cold, but from -54 to +64 ps at tt, and the late up leg reached only 56 % of full current at tt (81 % at ss_cold), against 90 % (pfd_charge, commit b46dcd6).
The up leg's charge follows almost linearly where its inner node rests (1.3, 3.5 and 8.8 fC for 1.35, 1.49 and 1.74 V at tt, against 7.6 fC for the down leg), and the charge held near vdd is what carries the up leg through the kick of its cascode gate's fall, so without it the leg needs about 250 ps to recover.
A replica whose drain sits at a rail also parks at the wrong level (0.358 V against 0.26 V running for the down leg at tt).
Wider pass devices on the down cascode gate changed nothing, and an LVT PMOS pass (the kit models it from L = 0.35 um) balanced ss_cold only by turning off late, which put tt at -24 %.
The change was withdrawn. The data point to parking the up node about 0.07 to 0.1 V below vdd from a replica with its drain near mid-rail and leaving the down node as it is.

Up gate line pulled past vbp by its pass gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A probe of the zero-error cycle at code 32 showed the up sources drawing up to 50 uA for about 40 ps at the end of each up pulse at tt, about 1 fC of the 1.17 fC net charge behind the -54 ps offset.
The up line's park device and the n half of its pass gate both switched on up, one stage after upb, and as up fell the pass gate's channel charge pulled the line 0.11 V below vbp. The down line parks on dnb and had no such dip.
A 3 um LVT NMOS from vdd on upb now lifts the line as upb rises, and a 6 um LVT dummy on upb takes back the pass gate's charge. At ss_cold the down cascode gate stayed 0.14 V below vcasn through the pulse, because the wells of the p pass devices on vdd raised their threshold near vcasn, so the down source ran 5 to 10 % low. Those wells now sit on vcasn.
With the three changes the static offset is +5.9, +3.7 and +11.2 ps at tt, ss and ff and -13.1 ps at ss_cold (pfd_charge, commit 28b8258), but the pulsed charges still differ by up to 4.5 % at ff and ff_passive_high, where the down cascode conducts about 60 ps after its source turns off.
An early pull-down of every cascode gate line on dnb removed that tail and gave -0.8 % at ff, but +8.9 % at ss_cold, so it was not kept.

Kit resistor ignored mult
~~~~~~~~~~~~~~~~~~~~~~~~~
The first try at the pump's cascode lines set the xhigh_po resistors to mult=10 beside ten diodes. An operating point of the kit's xhigh_po_0p35 resistor alone gave the same 2.71 µA at 1 V with mult=1 and mult=10, so only the diodes grew, the lines moved, and the pump's up and down currents parted by 10 to 19 % (cp_current).
The resistors are now single bodies of the wider xhigh_po_1p41 at a tenth of the old value. No resistor in the netlist carries mult above 1.

Phase-step agreement missed at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the clean sign-off runs of commits 945855a and 1cb622b the transistor run's phase-step response at ff lay 20.15 % from the model's, against 20 %, while tt and ss gave 16.7 and 12.3 % and the frequency step 19.8 % at ff.
Those runs were the first with the six-bit pump at the counted code (23) on the redesigned ring, whose preset at ff sits at vctrl 1.12 V with Kvco at 258 MHz/V. The cause has not been probed, and the row stands in the pending list.

Slow-cold operating point after the pump's gate-line change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the pump's early pull-up and charge dummy on its up gate line, the free run's operating point at ss, 1.71 V and -40 C failed with dynamic and true gmin stepping and source stepping, and the transient operating point that followed had not finished after 27 CPU minutes. The earlier pump converged in 3.6 s from the same deck. The bias block's own operating point, which presets the core's bias nodes, now carries the idle pump too, and the pump's inner nodes are preset with the bias block's. The same deck then converges in 4.8 s.

Impedance fit that swapped its branches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the clean run of commit 701f130 the fit of the core's impedance at vctrl at tt gave the filter's own R and C1 (40.06 kOhm, 30.04 pF) to the extra branch and 35.8 MOhm with 4.4 mF to the filter's pair. The fit was as good (0.139 %), but the loop model's slow pole then read 1.6e5 s, and the settling run's fit of its tail returned a static offset of 3.4e12 ps. The fit is now repeated without the extra branch whenever either pair's corner lies outside 10 kHz to 200 MHz, as it already was for the extra branch.

Agreement at ss after the monitor and impedance changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the clean runs of commits 014c553 and a0e1bd1 the transistor run's phase-step response at ss lay 22.87 % from the model's and the frequency step 41.19 %, where the clean run of commit 1cb622b gave 12.30 and 10.0 %. The settling run at ss still agreed with the model within 8.15 %, and the model's impedance moved the figure by 0.2 point, so the transistor run itself was probed (loop and freqstep benches at ss, standalone, 2026-12-24).
Three faults of the run's start were found:

- The restart's first divider edge was placed from the free run's last one at the free run's frequency (784 MHz at ss), but the restart runs at 800 MHz, so the edge came 255 ps early and the 1 ns step started at 745 ps. The edge is now placed at the preset's speed, and it comes within 30 ps.
- The pump code was switched on in the run, 18 ns before the first compared edge. That pulled vctrl down by 6 mV, and the pump's first pulse after it delivered almost nothing: vctrl moved 0.2 mV for a 745 ps up pulse at code 58, against 13 mV a cycle later.
- With the code on from the start and the pump solved at its operating point, the first three pulses near zero phase error still took 21, 15 and 7 fC off vctrl before the pump's pulses settled. The detector's cleared state, given as node sets, also came up with dn high once, which ran vctrl 0.2 V down before the first edge. It is now held by initial conditions.

The transistor run now starts with the code on and the detector and pump solved at the preset, runs four cycles in step with the expected divider edges, and compares from the fifth reference edge. The model starts from the state measured there: the phase error, the oscillator's frequency at the preset vctrl from the last in-lock cycle, and the voltages of C2 and C1 (the filter's zero node), which sat 10.2 and 0.7 mV below the preset. Both runs keep their length, so 17 cycles are compared after the phase step and 19 in the frequency step. With the earlier pump the phase step at ss then agreed within 14.11 %, but the frequency step still missed at 29.55 %: after the warm-up the up pulses carried about 34 uA times the phase error plus 1.4 fC, against the 29.9 uA of the pump's DC current that the model takes, so the transistor loop answered faster than the model (peak 559 against 668 ps). With the pump whose pulsed charges match (see `Up gate line pulled past vbp by its pass gate`_) the frequency step at ss agrees within 11.03 % (freqstep bench at ss, standalone, 2026-12-24).

Trim response at a false operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first .ac runs of the reduced core for the trim response changed the trim state by alter in one deck. With a 1 GOhm shunt on every node the operating point at trim 0 left vd at 7.4 V, with 10 GOhm trim 15 left it at 4.8 V, and without a shunt vn_avg sat 1.25 V below vn, while every usual probe of the core's working state was in range (tt, band 34).
Each trim state now runs alone and takes the first of four operating-point methods that keeps vd and vf more than 0.1 V inside the rails and vn_avg within 50 mV of vn. The measured gains then agree with the sense_ac bench within 2 %.

Impedance fit with no branch to find
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the follower monitor, the fit of R, C1, C2 and one RC branch to the core's impedance at vctrl returned a branch of 2.3e22 Ohm and 446 pF at tt, which left the frequency response unchanged but moved the model's first phase-step sample by 10 ps.
A branch whose corner lies outside 10 kHz to 200 MHz is now dropped and the fit is repeated without it.

Divider and phase buffer
------------------------

Smaller phase buffer
~~~~~~~~~~~~~~~~~~~~
The buffer's last three stages at 0.7 of their width took 459 µW at 800 MHz into 100 fF at tt, against 535 µW, with edges of 87 and 80 ps instead of 69 and 62 ps (buffer_load bench). The 100 fF load alone takes about 260 µW and the last stage's own drains most of the rest, so 0.4 mW is out of reach without edges near 110 ps. The buffer was kept as it was.

Quadrature spread of the phase buffers under mismatch (not fixed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Over 30 mismatch samples at tt the quad bench's worst spacing of clk0, clk2, clk4 and clk6 at 800 MHz was 17.96° against 3°, with each spacing's sigma at 5.6 to 6.8° (commit f3e31f6), while nominal devices give 0.25 to 0.31°.
The buffer's minimum first inverter (NMOS 0.5/0.15, PMOS 1.0/0.15, about 44 mV of threshold sigma) is timed on the ring's starved rising edge, which slews at 4.4 mV/ps at the 800 MHz band, and it drives a stage 2.7 times its size. In one sample one buffer's first stage took 120 ps where another took 75 ps.
A three-stage inverting buffer with the same first stage times its rising output from the ring's falling edge (10.8 mV/ps). It brought the worst spacing to 4.43° and each spacing's sigma to 1.67 to 1.94° over 30 samples (branch quadbuf, commit fe3ab1b), of which the buffer's share is 1.0 to 1.1° and the ring's own 1.2 to 1.5°.
Its falling outputs then follow the slow edge (worst 17.8°), and the loop benches have not run with it, so it is not merged.
A first stage with four times the gate area cut the buffer's share to 0.39°, but with its dummy it slowed the ring at band 38 from 800 to 502 MHz, because each femtofarad on a ring node costs about 4 % of the frequency.

False sensing state under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In mismatch sample 28 of the quad bench at tt, gmin stepping with the ring held by its initial conditions left the sensing block's main source at 3.6e7 V, and vn sat at vddr for the whole run.
The quad bench now checks vn against the sensing copy and starts the sensing block from a plain operating point where that happens.

Spur samples rejected by the working-state check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: in the clean runs of commits 4a358b5 and edf65d6, 6 of the spur bench's 10 mismatch samples at tt gave no figure, because the core runs' working-state check held vcm within 20 mV of vdd/2 and mismatch of the bias block's vcm string put vcm 20 to 42 mV off in those samples, in states that were otherwise working.
Fix: the check allows 0.1 V, as the quad bench does; the false states that it rejects sit volts away.
Run: in the clean run of commit d88d5f2 all 10 samples gave a figure, from -84.37 to -79.44 dBc, and ref_spur_mismatch left the pending list.

Johnson counter stuck in unused cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The counter after the prescaler is a four-stage Johnson counter whose feedback sets
6, 7 or 8 states. Stepped through all 16 states in a logic model, the 6- and 8-state
settings kept unused cycles (for example 0101 to 1010) forever, so a divider without
reset could power up dividing by the wrong ratio. Only the 7-state NOR feedback
corrects itself. The third stage now takes Q2 OR (Q1 AND Q3), which leaves every
counting cycle unchanged and clears every unused state within two output periods.

Phase buffer edges too slow into 100 fF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first-cut buffer (last stage W = 14/7 µm, PMOS twice the NMOS) gave 110 ps rising
and 72 ps falling edges into 100 fF at 800 MHz at tt, at 445 µW. The PMOS was too
small for its mobility and the last stage too small for the load. With a fanout of
about 3 per stage, PMOS about three times the NMOS and a last stage of 28/9.5 µm the
edges are 69 and 62 ps at 535 µW. The 100 fF load alone takes 265 µW at 800 MHz, so
edges of 50 ps would need about 0.6 mW and were not taken.

Bench values lost on reset
~~~~~~~~~~~~~~~~~~~~~~~~~~
A count bench that stepped its input frequency with alterparam and reset printed
empty counts. Vectors made with let belong to the plot in which they were made, and
reset and each new tran start another plot. The benches now carry values between
runs in set variables.

Stopped divider read as a pass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first frequency sweep at tt reported right counts up to 6 GHz. At that rate the
phase buffer's output stayed at vdd and the divider stopped, but each failed meas kept
the edge times of the previous run, so the old periods were checked again. Every
measured vector is now cleared before its meas, so a missing edge reads as a miscount.

Loop presets that drift after the probe
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The all-transistor loop at tt settled slowly and kept 400 ps of error after 2.5 us.
A 1 us free run at tt (band 46, vctrl 1.0245 V, pump off, schematic) showed the ring slowing from 806 MHz at 50 ns to 789 MHz at 300 ns as the band bank's filtered gate fell by 3 mV and C_avg kept vn_avg 14 mV above the running vn.
The probe measured over 25 to 100 ns, so the preset was about 11 MHz high.
Every probe and loop run now starts from the end state of a free run (ngspice wrnodev) made with sense_short closed, as in band search.
The nodes that follow vctrl (filter, monitor, tune block) are left to the operating point, since the monitor's sampling capacitor held at the old vctrl pulled vctrl by 20 mV in 50 ns.
Most of the gate's fall was the device bypass described under `All-transistor loop missed lock at tt`_.

Control logic
-------------

Fast temperature ramp against the slower band tracking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Band tracking now steps at most once in 120 us, five time constants of the band bank's gate filter at ss. The logic bench's tt case that ramps from -40 to 125 C in 400 us (412 C/ms, with the first design review's drift) took two steps, at 273 and 393 us, kept lock, but let vctrl reach 0.500 V against its 0.5 V floor. Over 600 us it passes. The case stays in as a listed miss, since the specification names no slew and both rates lie far above a die's own. The track-limit and ss ramp cases were rescaled to the 120 us pace, so that each still drifts just faster, or ramps just slower, than one step a holdoff follows.

The bank_gate bench at the passive crossings then put the gate filter's corner at 6.48 kHz at ff with high resistors and capacitors (24.5 us) and 8.93 kHz at ss with low ones, so 120 us was under five time constants at the slowest crossing.
The filter's resistor is now about 2.1 MOhm (L = 290 um), which puts the corner at 7.12 to 9.83 kHz over the corners and crossings, under 10 kHz at each (bank_gate, commit 3da4b6f).
Band tracking steps at most once in 112 us (5,600 reference cycles), five time constants at the slowest crossing.
The tt ramp case took its steps at 273 and 385 us and kept vctrl at 0.509 V or more, and all 53 cases of the logic bench pass (commit f14c353).
The track-limit drifts were raised to 0.017 %/us so that each still runs just faster than one step a holdoff.

Trim two codes from the null at the worst window phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the four window edges of every trim bit at their worst phases (logic bench case trim_worst_phase, null at code 8.81, RTL of commit 064b2a0), the gain trim ended at code 7 where the model's best code is 9.
Each window edge was placed to one reference cycle and the on-minus-off count takes the two inner edges twice, so the count was good to three counts.
At the first cut's step of 0.079 %/% a code, three counts (0.073 %/%) are about one code, and the count at code 8 read +1 against an exact −1.73, so the top bit was cleared and the search went on through codes 4, 6 and 7.
A binary search also ends on the code just below the null rather than the nearest one, which costs another half code.
A model of the search's decisions (``tests/test_trim_search.py``), with the worst phase taken for every trial code, the tt, ss and ff parameters, nulls from −0.5 to 15.5 in quarter codes and f_div/f_ref from 1 − 1/64 to 1 + 1.71 %, ends up to three codes from the best code with the first cut's logic.
Placing the edges to half a cycle alone, or rounding alone, still ended two codes off at some nulls, because near the top codes the step shrinks to about 0.037 %/%.
The fix, tried as the first attempt, does both at the reference rate and costs no lock time.
The divided count is also sampled on the falling edge of ref_clk, so each window edge is stamped to half a reference cycle and the count is good to 1.5 counts.
The search ends on a code c that read under-compensated next to a code c + 1 that read over-compensated, both already counted on the way, and the one whose count is nearer zero is kept.
The same model then ends within one code of the best code everywhere, and in the logic bench trim_worst_phase ends at code 8 with a count error of 1.19.
A second case, trim_worst_phase_both_edges, puts the edges at the worst phases of the two-edge sampling (count error 1.44 at code 8), where the top bit goes the wrong way and the rounding still ends on the best code.

Lock time past its limit when the trim ended at code 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
When the four-bit search ended at code 0, pll_ctrl counted a fifth window of about 43 us to choose between codes 0 and 1.
A logic bench case with a null at code 0.73 of the tt high range locked at 282.1 us at N = 12 and 284.0 us at N = 16 on the RTL of commit 41e0b51, against 250 us, while the model, which counted four windows, gave about 239 us.
Code 0 was the only code that the search never counted, and the model's lock-time test added up the model's own steps, so it could not see a step left out.
Code 0's count is now taken from the counts at codes 1 and 4, c0 = c1 - (c4 - c1)/3, so the search always takes four windows, and the same case locks at 238.3 and 240.2 us.
Codes 1 and 2 would have given a shorter lever, over which either code could win for nulls from about 0.05 to 0.95 of a code at the worst window phases, against 0.15 to 0.8 with codes 1 and 4.
The model now times the logic step by step, and its tests hold it against a timeline typed from the RTL's waits and windows and against the RTL's own run within 0.3 us.

Oscillator stand-in lost its rounding to 1 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The logic bench's oscillator waited each half cycle for a time rounded to 1 ps and then set its phase to the exact half cycle, so the rounding accumulated and the divided clock ran up to 5e-5 off the model.
At ratio 0.99952 the trim's off window lasted 512.461 reference cycles instead of 512.480, which moved the worst-phase cases away from the phases they were set for.
The stand-in now keeps the phase that the rounded wait gave, so the rounding error no longer accumulates and the windows last as the model gives.
