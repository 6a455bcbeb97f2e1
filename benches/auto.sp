shred auto mode bench, two bursts through shred_ctrl in auto, the detector choosing the mode
.include $ROOT/circuits/shred_top.sp

* burst levels as source peaks, and the times of the sequence
.param above_peak = 0.2
.param source_peak = 0.02
.param first_start = 2.3u
.param first_stop = 3.15u
.param second_start = 3.35u
.param stop_time = 4.2u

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

* reset released at 113 ns with auto_en already high, mode_req held low
vreset reset_source 0 pwl(0 0 113n 0 114n 1.8)
rreset reset_source rst_n 1k
creset rst_n 0 20f
rrequest mode_req 0 1k
vauto auto_source 0 1.8
rauto auto_source auto_en 1k
cauto auto_en 0 20f

* tx_on high through each burst
vburst burst_source 0 pwl(0 0 {first_start} 0 {first_start + 1n} 1.8 {first_stop} 1.8 {first_stop + 1n} 0
+ {second_start} 0 {second_start + 1n} 1.8)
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

* carrier: the first burst lies above P_up, the second below P_dn
venvelope envelope 0 pwl(0 0 {first_start} 0 {first_start + 1n} {above_peak} {first_stop} {above_peak}
+ {first_stop + 1n} 0 {second_start} 0 {second_start + 1n} {source_peak})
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
