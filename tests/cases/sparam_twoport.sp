resistive divider with a shunt capacitor, two settings of the series arm, each port driven in turn
vs src 0 dc 0 ac 1
rs src rfin 50
cin rfin 0 0.5p
rseries rfin rfout 25
rl rfout load 50
vl load 0 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach arm 25 100
  alter rseries = $arm
  alter vs acmag=0
  alter vl acmag=1
  ac lin 199 0.1e9 10e9
  set reverse = $curplot
  alter vs acmag=1
  alter vl acmag=0
  ac lin 199 0.1e9 10e9
  let rfin_reverse = {$reverse}.v(rfin)
  let rfout_reverse = {$reverse}.v(rfout)
  wrdata sparam_twoport_{$arm}.dat v(rfin) v(rfout) rfin_reverse rfout_reverse
end
.endc
.end
