shred auto mode bench, one burst through shred_ctrl in auto, the detector choosing the mode
.include $ROOT/circuits/shred_top.sp

* one run a crossing: the up run starts in auto in low mode with a burst over P_up,
* the down run starts in manual high mode, enters auto at auto_start and gets a burst under P_dn
.param source_peak = 0.02
.param request_level = 0
.param auto_initial = 1.8
.param auto_start = 1.5u
.param burst_start = 2.3u
.param stop_time = 3.15u

* supply and reference, on from the start
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 0.05n

* 32 MHz clock with 1 ns edges, rising edges at 7.8 ns + k * 31.25 ns
vclk clock_source 0 pulse(0 1.8 7.3n 1n 1n 14.625n 31.25n)
rclk clock_source clk 100
cclk clk 0 20f

* reset released at 113 ns; mode_req held; auto_en high from auto_start, between clock edges
vreset reset_source 0 pwl(0 0 113n 0 114n 1.8)
rreset reset_source rst_n 1k
creset rst_n 0 20f
vrequest request_source 0 {request_level}
rrequest request_source mode_req 1k
crequest mode_req 0 20f
vauto auto_source 0 pwl(0 {auto_initial} {auto_start} {auto_initial} {auto_start + 1n} 1.8)
rauto auto_source auto_en 1k
cauto auto_en 0 20f

* tx_on high through the burst; ready has risen by 2.17 us and the auto hold has run out by 2.07 us
vburst burst_source 0 pwl(0 0 {burst_start} 0 {burst_start + 1n} 1.8)
rburst burst_source tx_on 1k
cburst tx_on 0 20f

* mode controller in icarus, with DET from the detector and det_en driving EN
ainput [clk rst_n mode_req auto_en tx_on det] [clk_d rst_n_d mode_req_d auto_en_d tx_on_d det_d] logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9)
actrl [clk_d rst_n_d mode_req_d auto_en_d tx_on_d det_d] [mode_d ready_d det_en_d] shred_ctrl
.model shred_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/shred_ctrl"]
aoutput [mode_d ready_d det_en_d] [mode_logic ready det_en] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
rmode mode_logic mode 1k
ren det_en en 1k
rready ready 0 100k

* carrier from the burst's start to the end of the run
venvelope envelope 0 pwl(0 0 {burst_start} 0 {burst_start + 1n} {source_peak})
bsource source 0 v = v(envelope) * sin(2 * pi * 2.45e9 * time)
rs source rfin 50
rl rfout 0 50

xdut rfin rfout mode iref en det vdd vss shred_top

* steps of at most 1 ns, shrinking only while the carrier runs
.tran 12.7p {stop_time} 0 1n

.control
set num_threads=1
save v(rfout) v(mode_logic) v(ready) v(det) v(tx_on)
run
set wr_singlescale
set wr_vecnames
wrdata auto.dat v(rfout) v(mode_logic) v(ready) v(det) v(tx_on)
.endc
.end
