NSQ duty-cycle gain and oscillation of one mismatch sample, fast range, one record stepped through +0.25, -0.25 and 0
* the NSQ's declared design values; the extracted core carries no .param
.include ../cells/nsq_design.spice

.param tq=625p edge=50p level=0.25
* spans of the input levels; each level starts with its settling time
.param pos_from=45n pos_to=105n neg_from=120n neg_to=180n zero_from=190n zero_to=290n
.csparam stop={zero_to}
.csparam pos_from_value={pos_from}
.csparam pos_to_value={pos_to}
.csparam neg_from_value={neg_from}
.csparam neg_to_value={neg_to}
.csparam zero_from_value={zero_from}
.csparam zero_to_value={zero_to}
.csparam level_value={level}
.csparam design_gain={nsq_duty_gain}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vrange range 0 {vdd}
veld1 eld1 0 0
veld0 eld0 0 {vdd}
* T_d trim code 00, the slow-process code of scripts/nsq_trim.py
vtd1 td1 0 0
vtd0 td0 0 0
* OTA's comparator bias mirror
isink icomp 0 20u

* CLOCKS
vclock0 clock0_source 0 pulse(0 {vdd} {1n-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock1 clock1_source 0 pulse(0 {vdd} {1n+tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock2 clock2_source 0 pulse(0 {vdd} {1n+2*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock3 clock3_source 0 pulse(0 {vdd} {1n+3*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
rclock0 clock0_source clk0 50
rclock1 clock1_source clk1 50
rclock2 clock2_source clk2 50
rclock3 clock3_source clk3 50

* INTEGRATOR STAND-IN
* The input steps from +level to -level and then to zero, a fraction of the NSQ full scale
* split around the 0.6 V output common mode.
.param swing={level*nsq_full_scale/2}
vinputp xp_source 0 pwl(0 {0.6 + swing} {pos_to} {0.6 + swing} {pos_to + 1n} {0.6 - swing}
+ {neg_to} {0.6 - swing} {neg_to + 1n} 0.6)
vinputn xn_source 0 pwl(0 {0.6 - swing} {pos_to} {0.6 - swing} {pos_to + 1n} {0.6 + swing}
+ {neg_to} {0.6 + swing} {neg_to + 1n} 0.6)
rinputp xp_source xp 100
rinputn xn_source xn 100
vgroundp dacp 0 0.35
vgroundn dacn 0 0.35

* DAC drivers held static
xcore xp xn dacp dacn p pq pqb 0 vdd eld1 eld0 td1 td0 range icomp vref vdd 0 nsq_core
xsampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 sampler

* RETIMER INPUT LOADS
cs0 s0 0 3f
cs1 s1 0 3f
cs2 s2 0 3f
cs3 s3 0 3f
cs4 s4 0 3f
cs5 s5 0 3f
cs6 s6 0 3f
cs7 s7 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p pq
* An oscillating loop has no well-defined operating point, and some slow mismatch samples find
* none, so the run starts from rest (all nodes at zero under full supplies).
tran 10p $&stop 0 100p uic
wrdata nsq_steps.txt p pq

let pos_from_ns = pos_from_value*1e9
let pos_to_ns = pos_to_value*1e9
let neg_from_ns = neg_from_value*1e9
let neg_to_ns = neg_to_value*1e9
let zero_from_ns = zero_from_value*1e9
let zero_to_ns = zero_to_value*1e9
echo "pos_from_ns = $&pos_from_ns"
echo "pos_to_ns = $&pos_to_ns"
echo "neg_from_ns = $&neg_from_ns"
echo "neg_to_ns = $&neg_to_ns"
echo "zero_from_ns = $&zero_from_ns"
echo "zero_to_ns = $&zero_to_ns"
echo "level = $&level_value"
echo "design_gain = $&design_gain"
echo "vdd = $&supply"
.endc
.end
