resistive divider with a shunt capacitor, two settings of the series arm
vs src 0 dc 0 ac 1
rs src rfin 50
cin rfin 0 0.5p
rseries rfin rfout 25
rl rfout 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 21 2e9 3e9
wrdata sparam_high.dat v(rfin) v(rfout)
alter rseries = 100
ac lin 21 2e9 3e9
wrdata sparam_low.dat v(rfin) v(rfout)
.endc
.end
