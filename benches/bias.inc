* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 0.05n

vmode mode_in 0 {vdd}
rmode mode_in mode 1k
rin rfin 0 50
rout rfout 0 50

* detector off, as in manual mode
ren en 0 1k
rdet det 0 100k

xdut rfin rfout mode iref en det loopa loopb vdd vss shred_open

* tian probe, and a test current into the bias line
vloop loopb loopa dc 0 ac 0
iloop 0 loopa dc 0 ac 0
izout 0 xdut.bias dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* mode 1 is high mode, mode 0 low mode
foreach mode 1 0
  if $mode = 0
    alter vmode dc = 0
  end

  op
  * the array current is taken from the drop across the 0.3 ohm coil winding
  let icoil = (v(vdd) - v(xdut.out)) / 0.3
  let ibias = (-i(vdd) - 50u - icoil) * 1000
  set ib_$mode = $&ibias
  let vb = v(xdut.bias)
  set vb_$mode = $&vb
  let vc = v(xdut.casc)
  set vc_$mode = $&vc

  * voltage injection
  alter vloop acmag = 1
  alter iloop acmag = 0
  alter izout acmag = 0
  ac dec 40 1k 10g
  set vplot = $curplot
  let tv = -v(loopa) / v(loopb)

  * current injection
  alter vloop acmag = 0
  alter iloop acmag = 1
  ac dec 40 1k 10g
  let ifwd = -i(vloop)
  let ti = (1 - ifwd) / ifwd
  let t = ({$vplot}.tv * ti - 1) / (2 + {$vplot}.tv + ti)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let ugf = 0
  meas ac ugf when tmag = 1 fall = 1
  if ugf = 0
    echo "Error: the loop gain in mode $mode never crosses unity"
  else
    meas ac phu find tph at = ugf
    let pm = 180 + phu
    set pm_$mode = $&pm
    let ugf_mhz = ugf / 1e6
    set ugf_$mode = $&ugf_mhz
  end
  wrdata loop_{$mode}.dat t

  * output impedance, loop closed
  alter iloop acmag = 0
  alter izout acmag = 1
  ac dec 40 1k 5meg
  let zm = mag(v(xdut.bias))
  meas ac zmax max zm
  set z_$mode = $&zmax
  wrdata zout_{$mode}.dat v(xdut.bias)
  alter izout acmag = 0
end

* worse of the two modes
set zout_ohm = $z_1
if $z_0 > $z_1
  set zout_ohm = $z_0
end
* a mode without a unity crossing leaves its margin unset, and no margin is printed
if $?pm_1 & $?pm_0
  set loop_pm_deg = $pm_1
  set loop_ugf_mhz = $ugf_1
  if $pm_0 < $pm_1
    set loop_pm_deg = $pm_0
    set loop_ugf_mhz = $ugf_0
  end
  echo "loop_pm_deg = $loop_pm_deg"
  echo "loop_ugf_mhz = $loop_ugf_mhz"
  echo "pm_high_deg = $pm_1"
  echo "pm_low_deg = $pm_0"
  echo "ugf_high_mhz = $ugf_1"
  echo "ugf_low_mhz = $ugf_0"
end
set i_bias_ma = $ib_1
if $ib_0 > $ib_1
  set i_bias_ma = $ib_0
end

echo "zout_ohm = $zout_ohm"
echo "zout_high_ohm = $z_1"
echo "zout_low_ohm = $z_0"
echo "vbias_v = $vb_1"
echo "vcasc_v = $vc_1"
echo "i_bias_ma = $i_bias_ma"
.endc
