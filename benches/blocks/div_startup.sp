divider start from unused counter and prescaler states
.include header.spice
.include cells.spice

.param period=770p
.param edge=50p

* supplies
vsupply vdd 0 {vdd}

* clock through the source impedance into one phase buffer per divider
vclock source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rsource_a source in_a 300
rsource_b source in_b 300
rsource_c source in_c 300
rsource_d source in_d 300
rsource_e source in_e 300
xbuffer_a in_a clk_a vdd 0 phase_buffer
xbuffer_b in_b clk_b vdd 0 phase_buffer
xbuffer_c in_c clk_c vdd 0 phase_buffer
xbuffer_d in_d clk_d vdd 0 phase_buffer
xbuffer_e in_e clk_e vdd 0 phase_buffer

* dividers, N in binary on n4..n0
xdivider_a clk_a 0 vdd vdd 0 0 div_a vdd 0 divider
xdivider_b clk_b 0 vdd vdd 0 vdd div_b vdd 0 divider
xdivider_c clk_c 0 vdd vdd vdd 0 div_c vdd 0 divider
xdivider_d clk_d vdd 0 0 0 0 div_d vdd 0 divider
xdivider_e clk_e vdd 0 0 0 0 div_e vdd 0 divider

* detector input load, about 10 fF
xload_a div_a 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload_b div_b 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload_c div_c 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload_d div_d 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload_e div_e 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1

* Force states outside the counting cycles on the dynamic nodes.
* The clock is low at the operating point, so these nodes hold what .ic sets.
.ic v(xdivider_a.c1)=0 v(xdivider_a.c2raw)={vdd} v(xdivider_a.c3raw)={vdd} v(xdivider_a.c4raw)={vdd} v(xdivider_a.q1)={vdd} v(xdivider_a.q2)={vdd}
.ic v(xdivider_b.c1)={vdd} v(xdivider_b.c2raw)=0 v(xdivider_b.c3raw)=0 v(xdivider_b.c4raw)=0 v(xdivider_b.q1)=0 v(xdivider_b.q2)={vdd}
.ic v(xdivider_c.c1)={vdd} v(xdivider_c.c2raw)={vdd} v(xdivider_c.c3raw)={vdd} v(xdivider_c.c4raw)=0 v(xdivider_c.q1)={vdd} v(xdivider_c.q2)=0
.ic v(xdivider_d.c1)=0 v(xdivider_d.c2raw)={vdd} v(xdivider_d.c3raw)={vdd} v(xdivider_d.c4raw)={vdd} v(xdivider_d.q1)={vdd} v(xdivider_d.q2)={vdd}
.ic v(xdivider_e.c1)={vdd} v(xdivider_e.c2raw)=0 v(xdivider_e.c3raw)=0 v(xdivider_e.c4raw)={vdd} v(xdivider_e.q1)=0 v(xdivider_e.q2)=0

.control
set num_threads=1

* pick the corner's top frequency from its supply
op
let supply = v(vdd)
let half = supply / 2
set half = "$&half"
let f = 1.3e9
if supply < 1.75
  let f = 1.1e9
end
if supply > 1.85
  let f = 1.6e9
end
let t = 1 / f
set period = "$&t"
alterparam period = $period
reset
let mhz = f / 1e6
echo input_mhz = $&mhz

* print the first five output periods of every divider in input cycles
let stop = 7.5 * 16 * t
let step = t / 50
tran $&step $&stop
set errors = 0
* A failed meas leaves its vector alone, so each is cleared first
* and a missing edge reads as a miscount.
foreach c a b c d e
  let dn = v(div_$c) / $half
  foreach r 1 2 3 4 5
    let rnext = $r + 1
    let edge_a = 0
    meas tran edge_a when dn=1 rise=$r
    let edge_b = 0
    meas tran edge_b when dn=1 rise=$&rnext
    let cycles = (edge_b - edge_a) / $period
    echo cycles_$c$r = $&cycles
  end
end

* check the third to fifth periods against N
let dn = v(div_a) / $half
foreach r 3 4 5
  let rnext = $r + 1
  let edge_a = 0
  meas tran edge_a when dn=1 rise=$r
  let edge_b = 0
  meas tran edge_b when dn=1 rise=$&rnext
  let cycles = (edge_b - edge_a) / $period
  if abs(cycles - 12) > 0.25
    let errors = $errors + 1
    set errors = "$&errors"
  end
end
let dn = v(div_b) / $half
foreach r 3 4 5
  let rnext = $r + 1
  let edge_a = 0
  meas tran edge_a when dn=1 rise=$r
  let edge_b = 0
  meas tran edge_b when dn=1 rise=$&rnext
  let cycles = (edge_b - edge_a) / $period
  if abs(cycles - 13) > 0.25
    let errors = $errors + 1
    set errors = "$&errors"
  end
end
let dn = v(div_c) / $half
foreach r 3 4 5
  let rnext = $r + 1
  let edge_a = 0
  meas tran edge_a when dn=1 rise=$r
  let edge_b = 0
  meas tran edge_b when dn=1 rise=$&rnext
  let cycles = (edge_b - edge_a) / $period
  if abs(cycles - 14) > 0.25
    let errors = $errors + 1
    set errors = "$&errors"
  end
end
let dn = v(div_d) / $half
foreach r 3 4 5
  let rnext = $r + 1
  let edge_a = 0
  meas tran edge_a when dn=1 rise=$r
  let edge_b = 0
  meas tran edge_b when dn=1 rise=$&rnext
  let cycles = (edge_b - edge_a) / $period
  if abs(cycles - 16) > 0.25
    let errors = $errors + 1
    set errors = "$&errors"
  end
end
let dn = v(div_e) / $half
foreach r 3 4 5
  let rnext = $r + 1
  let edge_a = 0
  meas tran edge_a when dn=1 rise=$r
  let edge_b = 0
  meas tran edge_b when dn=1 rise=$&rnext
  let cycles = (edge_b - edge_a) / $period
  if abs(cycles - 16) > 0.25
    let errors = $errors + 1
    set errors = "$&errors"
  end
end
echo start_errors = $errors
.endc
.end
