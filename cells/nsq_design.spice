* DESIGN VALUES
* unit conductance of the feedback networks, 1/50k
.param nsq_g0 = {1/50k}
* R_ELD gain at eld = 01, the T's 84.7k less G's direct 0.34
.param nsq_keld = 0.25
.param nsq_gx = {1/20k}
* the T of G direct and R_ELD at eld = 01, seen from the A node: 29.4 uS against 11.8 uS through
.param nsq_t_shunt = {1/(1/15.4k + 1/11.9k)}
.param nsq_t_out = {1/(30k + 1/(1/10k + 1/nsq_t_shunt))}
.param nsq_ca = 1.2p
* Effective loop delay of the leak estimate, fast range, code 10 on the drawn core, as implied
* by nsq_gain at typ. The comparator's unequal edge delays leave less leak than T_d itself.
.param nsq_td = 0.94n
* differential NSQ input for a duty of 1, set by Rx against the DC feedback conductance
.param nsq_full_scale = {vref*nsq_g0*(1+nsq_keld)/nsq_gx}
* DC duty-cycle gain over the resistor-ratio gain: the A node leaks for about T_d each half cycle
.param nsq_leak_omega = {(nsq_gx + 0.66*nsq_g0 + nsq_t_out)/nsq_ca}
.param nsq_duty_gain = {1 - nsq_leak_omega*nsq_td}
