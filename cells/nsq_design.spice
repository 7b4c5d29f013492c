* DESIGN VALUES
* unit conductance of the feedback networks, 1/50k
.param nsq_g0 = {1/50k}
* R_ELD gain at eld = 01: base 0.125 plus the eld0 branch 0.125
.param nsq_keld = 0.25
.param nsq_gx = {1/20k}
.param nsq_ca = 1.2p
* Effective loop delay of the leak estimate, fast range, code 00 on the drawn core, as implied
* by nsq_gain at typ. The comparator's unequal edge delays leave less leak than T_d itself.
.param nsq_td = 0.69n
* differential NSQ input for a duty of 1, set by Rx against the DC feedback conductance
.param nsq_full_scale = {vref*nsq_g0*(1+nsq_keld)/nsq_gx}
* DC duty-cycle gain over the resistor-ratio gain: the A node leaks for about T_d each half cycle
.param nsq_leak_omega = {(nsq_gx + nsq_g0*(1+nsq_keld))/nsq_ca}
.param nsq_duty_gain = {1 - nsq_leak_omega*nsq_td}
