shred system bench, power-up and mode requests low, high, low through shred_ctrl, -10 dBm tone
.include $ROOT/circuits/shred_top.sp

* supply and reference ramp over 1 us
vdd vdd_board 0 pwl(0 0 1u {vdd})
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref pwl(0 0 1u 50u)
rgnd vss ret 0.05
lgnd ret 0 0.05n

* 32 MHz clock with 1 ns edges, rising edges at 7.8 ns + k * 31.25 ns
vclk clock_source 0 pulse(0 1.8 7.3n 1n 1n 14.625n 31.25n)
rclk clock_source clk 100
cclk clk 0 20f

* reset released at 113 ns, between clock edges
vreset reset_source 0 pwl(0 0 113n 0 114n 1.8)
rreset reset_source rst_n 1k
creset rst_n 0 20f

* requests: low from reset, high at 2.206 us, low at 2.637 us
vrequest request_source 0 pwl(0 0 2.206u 0 2.207u 1.8 2.637u 1.8 2.638u 0)
rrequest request_source mode_req 1k
crequest mode_req 0 20f

* auto mode held off, so det_en keeps the detector off
rauto auto_en 0 1k
rburst tx_on 0 1k

* mode controller in icarus
ainput [clk rst_n mode_req auto_en tx_on det] [clk_d rst_n_d mode_req_d auto_en_d tx_on_d det_d] logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9)
actrl [clk_d rst_n_d mode_req_d auto_en_d tx_on_d det_d] [mode_d ready_d det_en_d] shred_ctrl
.model shred_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/shred_ctrl"]
aoutput [mode_d ready_d det_en_d] [mode_logic ready det_en] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
rmode mode_logic mode 1k
rready ready 0 100k
ren det_en en 1k

* 0.2 V peak is -10 dBm available from 50 ohm, on from 2 us so that start-up runs at long steps
vs source 0 dc 0 sin(0 0.2 2.45e9 2u)
rs source rfin 50
rl rfout 0 50

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
save v(rfout) v(ready) v(mode_logic) v(mode_req)
* the step's error against 12.7 ps steps stays under 0.01 dB at trtol=1
option trtol=1
tran 12.7p 3.065u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata system.dat v(rfout) v(ready) v(mode_logic) v(mode_req)
.endc
.end
