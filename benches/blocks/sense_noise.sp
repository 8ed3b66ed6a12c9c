sensing chain noise referred to vddr at the top trim code of the low range
.include header.spice
.include cells.spice

.param code=15 range=0
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, with vddr one header drop below vdd
vsupply vdd 0 {vdd}
vring vddr 0 dc {vdd-0.03} ac 1
vground vss 0 0

* bias currents and controls
isense vdd isense 10u
iampf vdd iamp_f 10u
iampd vdd iamp_d 10u
vshort sense_short 0 0
vhold sense_hold 0 0
vtrim3 trim3 0 {vdd*b3}
vtrim2 trim2 0 {vdd*b2}
vtrim1 trim1 0 {vdd*b1}
vtrim0 trim0 0 {vdd*b0}
vrange trim_range 0 {vdd*range}

xsense sense_short sense_hold isense vn vn_avg vddr vdd vss supply_sense
xampf vn vn_avg iamp_f trim3 trim2 trim1 trim0 trim_range vf vdd vss sense_amp
xampd vn_avg vn iamp_d trim3 trim2 trim1 trim0 trim_range vd vdd vss sense_amp
xloadf vf vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1
xloadd vd vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1

* The body of the kit's poly resistor is a behavioural element that .noise leaves silent.
* Its thermal noise is added from a current injected across each resistor in turn.
ifilter isense xsense.gate dc 0 ac 0
iaverage xsense.copy xsense.smooth dc 0 ac 0
ireference xsense.reference_source 0 dc 0 ac 0
imain xsense.main_source 0 dc 0 ac 0
icopy xsense.copy_source 0 dc 0 ac 0
iload 0 vf dc 0 ac 0

* stand-alone copies of the same resistors give their values at this corner
vfilter pfilter 0 dc 0.1
xfilter pfilter 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=588 mult=1 m=1
vaverage paverage 0 dc 0.1
xaverage paverage 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=175 mult=1 m=1
vreference preference 0 dc 0.1
xreference preference 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=3.57 mult=1 m=1
vmain pmain 0 dc 0.1
xmain pmain 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=0.383 mult=1 m=1
vcopy pcopy 0 dc 0.1
xcopy pcopy 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=35.43 mult=1 m=1
vup pup 0 dc 0.1
xup pup 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=6.18 mult=1 m=1
vdown pdown 0 dc 0.1
xdown pdown 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=6.70 mult=1 m=1

* plain resistor that gives 4kT at this temperature
ithermal 0 thermal dc 0 ac 0
rthermal thermal 0 1k

.control
set noaskquit

* read the resistor values
op
foreach name filter average reference main copy up down
  let r = 0.1/(-i(v$name))
  set r_$name = "$&r"
  echo "r_$name = $&r"
end

* read 4kT
alter ithermal acmag=1
noise v(thermal) ithermal lin 1 1meg 1meg
let fourkt = onoise_spectrum^2/1e3
set fourkt = "$&fourkt"
alter ithermal acmag=0

* device noise
noise v(vd,vf) vring dec 10 1k 100meg
setplot previous
set noiseplot = $curplot

* gain from vddr
ac dec 10 1k 100meg
set gainplot = $curplot
alter vring acmag=0

* transfer from each resistor
alter ifilter acmag=1
ac dec 10 1k 100meg
set filterplot = $curplot
alter ifilter acmag=0
alter iaverage acmag=1
ac dec 10 1k 100meg
set averageplot = $curplot
alter iaverage acmag=0
alter ireference acmag=1
ac dec 10 1k 100meg
set referenceplot = $curplot
alter ireference acmag=0
alter imain acmag=1
ac dec 10 1k 100meg
set mainplot = $curplot
alter imain acmag=0
alter icopy acmag=1
ac dec 10 1k 100meg
set copyplot = $curplot
alter icopy acmag=0
alter iload acmag=1
ac dec 10 1k 100meg
set loadplot = $curplot

* sum the resistor terms, with the load divider of both amplifiers
let gain = mag({$gainplot}.vd - {$gainplot}.vf)
let out2 = {$noiseplot}.onoise_spectrum^2
let rnoise2 = mag({$filterplot}.vd - {$filterplot}.vf)^2/$r_filter
let rnoise2 = rnoise2 + mag({$averageplot}.vd - {$averageplot}.vf)^2/$r_average
let rnoise2 = rnoise2 + mag({$referenceplot}.vd - {$referenceplot}.vf)^2/$r_reference
let rnoise2 = rnoise2 + mag({$mainplot}.vd - {$mainplot}.vf)^2/$r_main
let rnoise2 = rnoise2 + mag({$copyplot}.vd - {$copyplot}.vf)^2/$r_copy
let rnoise2 = $fourkt*(rnoise2 + 2*mag({$loadplot}.vd - {$loadplot}.vf)^2*(1/$r_up + 1/$r_down))

* refer to vddr
let density_nv = 1e9*sqrt(out2 + rnoise2)/gain
let device_nv = 1e9*sqrt(out2)/gain
let resistor_nv = 1e9*sqrt(rnoise2)/gain
foreach fx 10k 100k 200k 1meg 5meg 20meg
  meas ac noise_$fx find density_nv at=$fx
  meas ac device_$fx find device_nv at=$fx
  meas ac resistor_$fx find resistor_nv at=$fx
end

* flicker corner where the density is sqrt(2) above its 5 MHz floor
let corner_level = sqrt(2)*noise_5meg
meas ac noise_corner_hz when density_nv=corner_level fall=last
.endc
.end
