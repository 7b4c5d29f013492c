.include nsq.spice
.include dac.spice

.subckt nsq_core xp xn dacp dacn p pq pqb pq_dac pqb_dac eld1 eld0 td1 td0 range icomp vref vdd vss
xquantizer xp xn p pq pqb eld1 eld0 td1 td0 range icomp vref vdd vss nsq
xdac pq_dac pqb_dac dacp dacn vref vdd vss dac
.ends nsq_core
