Sampler resolution time, a p edge bisected to 10 fs about the decision point of instant 0

.param tq=625p edge=50p start=1n
.param instant={start+16*tq}
.param quantum=10f index=-32768
.csparam slot={tq}
.csparam measured_instant={instant}
.csparam edge_quantum={quantum}
.csparam record=6n
.csparam supply={vdd}

vsupply vdd 0 {vdd}

* CLOCKS
* Every phase holds its level after the measured instant. clk0 stays high, so the slave of capture 0
* follows its master for the whole record instead of closing half a clock later. clk1 to clk3 stop
* after their two lead pulses, because their edges kick the regenerating latch. At slow_cold the
* edges at instants 1 and 2 moved the decision point by about 70 fs, so resolutions before and after
* each edge followed different lines.
vclock0 clock0_source 0 pwl(
+ 0 0 {start-edge/2} 0 {start+edge/2} {vdd}
+ {start+4*tq-edge/2} {vdd} {start+4*tq+edge/2} 0
+ {start+8*tq-edge/2} 0 {start+8*tq+edge/2} {vdd}
+ {start+12*tq-edge/2} {vdd} {start+12*tq+edge/2} 0
+ {instant-edge/2} 0 {instant+edge/2} {vdd}
+ )
vclock1 clock1_source 0 pulse(0 {vdd} {start+tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq} 2)
vclock2 clock2_source 0 pulse(0 {vdd} {start+2*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq} 2)
vclock3 clock3_source 0 pulse(0 {vdd} {start+3*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq} 2)
rclock0 clock0_source clk0 50
rclock1 clock1_source clk1 50
rclock2 clock2_source clk2 50
rclock3 clock3_source clk3 50

* PULSE
* one rising edge, index quanta from the instant; two lead clocks settle the start from rest
vpulse pulse_source 0 pwl(0 0 {instant+index*quantum-15p} 0 {instant+index*quantum+15p} {vdd})
rpulse pulse_source p 100

* DEVICE UNDER TEST
xsampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss sampler
vground vss 0 0

* PULSE DRIVER LOADS
xpq_load0_n pq_load pq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq_load0_p pq_load pq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpq_load1_n pq_load pq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq_load1_p pq_load pq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpq_load2_n pq_load pq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq_load2_p pq_load pq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpq_load3_n pq_load pq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq_load3_p pq_load pq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb_load0_n pqb_load pqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb_load0_p pqb_load pqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb_load1_n pqb_load pqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb_load1_p pqb_load pqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb_load2_n pqb_load pqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb_load2_p pqb_load pqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb_load3_n pqb_load pqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb_load3_p pqb_load pqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cpq_load pq_load vss 10f
cpqb_load pqb_load vss 10f

* RETIMER INPUT LOADS
cs0 s0 vss 3f
cs1 s1 vss 3f
cs2 s2 vss 3f
cs3 s3 vss 3f
cs4 s4 vss 3f
cs5 s5 vss 3f
cs6 s6 vss 3f
cs7 s7 vss 3f

.control
set num_threads=1
save v(s0)
let half = supply/2
let stop = measured_instant + record
let max_step = 20e-12
let runs = 0
echo "run edge_fs captured t_r_ps" > resolution_runs.txt

* BISECTION
* Edges stay on a 10 fs grid from -32768 to +32768 quanta (about half a slot either side). Every
* middle is then a whole number of quanta, which reaches alterparam exactly, where an offset in
* seconds would be cut to the six digits that vector substitution prints.
let early = -32768
let late = 32768
while runs < 2 or late - early > 1
  if runs eq 0
    let index = early
  else
    if runs eq 1
      let index = late
    else
      let index = (early + late)/2
    end
  end
  alterparam index = $&index
  reset
  * A few quanta from the decision point the latch starts from well under a millivolt. At reltol
  * 1e-6 the decision still moved by a few quanta between runs, so the last steps were noise.
  option reltol=1e-7
  * Start from rest, because the operating point fails to converge at ss and -40 C.
  tran 5p $&stop 0 $&max_step uic

  * DECISION
  let final = v(s0)[length(v(s0)) - 1]
  let captured = final gt 0.9*supply
  if not captured and final gt 0.1*supply
    let edge_ps = index*edge_quantum*1e12
    echo "edge $&edge_ps ps: s0 still at $&final V at the end of the record, not resolved"
    quit 1
  end
  let t_r_ps = 0
  if captured
    meas tran crossing when v(s0)=$&half rise=last from=$&measured_instant to=$&stop > /dev/null
    let t_r_ps = (crossing - measured_instant)*1e12
  end
  if runs eq 0 and not captured
    echo "an edge half a slot before the instant is not captured: no decision point to bracket"
    quit 1
  end
  if runs eq 1 and captured
    echo "an edge half a slot after the instant is captured: no decision point to bracket"
    quit 1
  end

  let edge_fs = index*edge_quantum*1e15
  echo "$&runs $&edge_fs $&captured $&t_r_ps" >> resolution_runs.txt
  if captured
    let early = index
  else
    let late = index
  end
  let runs = runs + 1
end
.endc

.end
