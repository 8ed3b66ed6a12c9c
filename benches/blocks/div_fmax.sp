divider highest input frequency with a right count for every N
.include header.spice
.include cells.spice

.param period=770p
.param edge=50p

* supplies
vsupply vdd 0 {vdd}
vdivider vdd_divider 0 {vdd}

* clock through the source impedance into one phase buffer per divider
vclock source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rsource12 source in12 300
rsource13 source in13 300
rsource14 source in14 300
rsource15 source in15 300
rsource16 source in16 300
xbuffer12 in12 clk12 vdd 0 phase_buffer
xbuffer13 in13 clk13 vdd 0 phase_buffer
xbuffer14 in14 clk14 vdd 0 phase_buffer
xbuffer15 in15 clk15 vdd 0 phase_buffer
xbuffer16 in16 clk16 vdd 0 phase_buffer

* dividers, N in binary on n4..n0
xdivider12 clk12 0 vdd vdd 0 0 div12 vdd_divider 0 divider
xdivider13 clk13 0 vdd vdd 0 vdd div13 vdd_divider 0 divider
xdivider14 clk14 0 vdd vdd vdd 0 div14 vdd_divider 0 divider
xdivider15 clk15 0 vdd vdd vdd vdd div15 vdd_divider 0 divider
xdivider16 clk16 vdd 0 0 0 0 div16 vdd_divider 0 divider

* detector input load, about 10 fF
xload12 div12 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload13 div13 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload14 div14 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload15 div15 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload16 div16 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1

.control
set num_threads=1
op
let supply = v(vdd)
let half = supply / 2
set half = "$&half"
set highest = 0
set failed = 0

* step the input frequency up until a divider miscounts
foreach f 2.0e9 2.5e9 3.0e9 3.5e9 4.0e9 4.5e9
  if $failed = 1
    break
  end
  let t = 1 / $f
  set period = "$&t"
  alterparam period = $period
  reset
  let stop = 7.5 * 16 * t
  let step = t / 50
  tran $&step $&stop
  let mhz = $f / 1e6
  echo input_mhz = $&mhz
  * A failed meas leaves its vector alone, so each is cleared first
  * and a missing edge reads as a miscount.
  foreach n 12 13 14 15 16
    let dn = v(div$n) / $half
    let first = 0
    meas tran first when dn=1 rise=3
    let last = 0
    meas tran last when dn=1 rise=6
    let count = (last - first) / (3 * $period)
    let wrong = 0
    foreach r 3 4 5
      let rnext = $r + 1
      let edge_a = 0
      meas tran edge_a when dn=1 rise=$r
      let edge_b = 0
      meas tran edge_b when dn=1 rise=$&rnext
      let cycles = (edge_b - edge_a) / $period
      if abs(cycles - $n) > 0.25
        let wrong = wrong + 1
      end
    end
    echo count_n$n = $&count
    echo wrong_periods_n$n = $&wrong
    if wrong > 0
      set failed = 1
    end
  end
  if $failed = 0
    set highest = "$&mhz"
  end
end
echo highest_right_mhz = $highest
.endc
.end
