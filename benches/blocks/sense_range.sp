sense amplifier input common-mode range at the top and bottom trim codes of both ranges
.include header.spice
.include cells.spice

.param code=15 range=0 common=1.2
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vsupply vdd 0 {vdd}
vground vss 0 0
iamp vdd iamp 10u
vtrim3 trim3 0 {vdd*b3}
vtrim2 trim2 0 {vdd*b2}
vtrim1 trim1 0 {vdd*b1}
vtrim0 trim0 0 {vdd*b0}
vrange trim_range 0 {vdd*range}

* both inputs at the common mode, signal on inp
vplus inp 0 dc {common} ac 1
vminus inm 0 dc {common}
xamp inp inm iamp trim3 trim2 trim1 trim0 trim_range out vdd vss sense_amp
xload out vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1

.control
set noaskquit
foreach r 0 1
foreach c 0 15
  set low = 0
  set high = 0

  * reference gain near the vn level
  alterparam range=$r
  alterparam code=$c
  alterparam common=1.2
  reset
  ac lin 1 1meg 1meg
  let reference = mag(v(out))
  set reference = "$&reference"
  echo "amp_gain_range{$r}_code$c = $reference"

  * sweep the common mode and keep the span within 10 % of that gain
  foreach vcm 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7
    alterparam common=$vcm
    reset
    op
    let level = v(out)
    set level = "$&level"
    ac lin 1 1meg 1meg
    let ratio = mag(v(out))/$reference
    echo "range $r code $c common $vcm gain_ratio = $&ratio out = $level"
    if ratio > 0.9
      if $low = 0
        set low = $vcm
      end
      set high = $vcm
    end
  end
  echo "common_low_range{$r}_code$c = $low"
  echo "common_high_range{$r}_code$c = $high"
end
end
.endc
.end
