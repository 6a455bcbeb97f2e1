matched source and load driven at -25 dBm available
vs src 0 dc 0 sin(0 0.0355656 2.45e9)
rs src rfout 50
rload rfout 0 50
.tran 12.755p 5n 0 12.755p
.save v(rfout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata tone.dat v(rfout)
.endc
.end
