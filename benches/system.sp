shred system bench, power-up and mode requests low, high, low through shred_ctrl, -10 dBm tone at each completion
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

* completions on clock edges 69, 83 and 97 (edge k at 7.8 ns + k * 31.25 ns): ready
* rises on the 66th edge after reset, and 10 edges after each mode change, which the
* controller takes on the third edge after its request
.param frequency = 2.45e9
.param first_edge = 7.8n
.param clock_period = 31.25n
.param ready_low_first = {first_edge + 69 * clock_period}
.param ready_high = {first_edge + 83 * clock_period}
.param ready_low = {first_edge + 97 * clock_period}

* tone on lead before each completion and off tail after it, whole periods from t = 0,
* so that the turn-off source cancels its turn-on source exactly
.param lead = 25n
.param tail = 25n
.param on_low_first = {floor((ready_low_first - lead) * frequency) / frequency}
.param on_high = {floor((ready_high - lead) * frequency) / frequency}
.param on_low = {floor((ready_low - lead) * frequency) / frequency}
.param burst = {ceil((lead + tail) * frequency) / frequency}

* 0.2 V peak is -10 dBm available from 50 ohm
von_low_first source tone_1 dc 0 sin(0 0.2 {frequency} {on_low_first})
voff_low_first tone_1 tone_2 dc 0 sin(0 -0.2 {frequency} {on_low_first + burst})
von_high tone_2 tone_3 dc 0 sin(0 0.2 {frequency} {on_high})
voff_high tone_3 tone_4 dc 0 sin(0 -0.2 {frequency} {on_high + burst})
von_low tone_4 tone_5 dc 0 sin(0 0.2 {frequency} {on_low})
voff_low tone_5 0 dc 0 sin(0 -0.2 {frequency} {on_low + burst})
rs source rfin 50
rl rfout 0 50

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
save v(rfout) v(source) v(ready) v(mode_logic) v(mode_req)
* the step's error against 12.7 ps steps stays under 0.01 dB at trtol=1
option trtol=1
tran 12.7p 3.065u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata system.dat v(rfout) v(source) v(ready) v(mode_logic) v(mode_req)
.endc
.end
