Sampler aperture, p edges swept through the decision points of all eight instants
.include ../cells/dac.spice

.param tq=625p edge=50p start=1n
.param first0=-400p first1=-400p first2=-400p first3=-400p
.param first4=-400p first5=-400p first6=-400p first7=-400p
.param step0=40p step1=40p step2=40p step3=40p step4=40p step5=40p step6=40p step7=40p
.csparam slot={tq}
.csparam clock_edge={edge}
.csparam clock_start={start}
.csparam supply={vdd}

vsupply vdd 0 {vdd}

* CLOCKS
vclock0 clock0_source 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock1 clock1_source 0 pulse(0 {vdd} {start+tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock2 clock2_source 0 pulse(0 {vdd} {start+2*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock3 clock3_source 0 pulse(0 {vdd} {start+3*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
rclock0 clock0_source clk0 50
rclock1 clock1_source clk1 50
rclock2 clock2_source clk2 50
rclock3 clock3_source clk3 50

* PULSE
* Period 1 holds a single slot-0 pulse for the latency reference. From period 2 on, p toggles once
* near every instant k, at first_k + n step_k in test period n, so it rises near the even instants
* and falls near the odd ones, and each of the eight captures sees an edge close to its own
* decision point in every period.
vpulse pulse_source 0 pwl(
+ 0 0
+ {start+8*tq-0.5*tq-15p} 0 {start+8*tq-0.5*tq+15p} {vdd}
+ {start+9*tq-0.5*tq-15p} {vdd} {start+9*tq-0.5*tq+15p} 0
+ {start+16*tq+first0+0*step0-15p} 0 {start+16*tq+first0+0*step0+15p} {vdd}
+ {start+17*tq+first1+0*step1-15p} {vdd} {start+17*tq+first1+0*step1+15p} 0
+ {start+18*tq+first2+0*step2-15p} 0 {start+18*tq+first2+0*step2+15p} {vdd}
+ {start+19*tq+first3+0*step3-15p} {vdd} {start+19*tq+first3+0*step3+15p} 0
+ {start+20*tq+first4+0*step4-15p} 0 {start+20*tq+first4+0*step4+15p} {vdd}
+ {start+21*tq+first5+0*step5-15p} {vdd} {start+21*tq+first5+0*step5+15p} 0
+ {start+22*tq+first6+0*step6-15p} 0 {start+22*tq+first6+0*step6+15p} {vdd}
+ {start+23*tq+first7+0*step7-15p} {vdd} {start+23*tq+first7+0*step7+15p} 0
+ {start+24*tq+first0+1*step0-15p} 0 {start+24*tq+first0+1*step0+15p} {vdd}
+ {start+25*tq+first1+1*step1-15p} {vdd} {start+25*tq+first1+1*step1+15p} 0
+ {start+26*tq+first2+1*step2-15p} 0 {start+26*tq+first2+1*step2+15p} {vdd}
+ {start+27*tq+first3+1*step3-15p} {vdd} {start+27*tq+first3+1*step3+15p} 0
+ {start+28*tq+first4+1*step4-15p} 0 {start+28*tq+first4+1*step4+15p} {vdd}
+ {start+29*tq+first5+1*step5-15p} {vdd} {start+29*tq+first5+1*step5+15p} 0
+ {start+30*tq+first6+1*step6-15p} 0 {start+30*tq+first6+1*step6+15p} {vdd}
+ {start+31*tq+first7+1*step7-15p} {vdd} {start+31*tq+first7+1*step7+15p} 0
+ {start+32*tq+first0+2*step0-15p} 0 {start+32*tq+first0+2*step0+15p} {vdd}
+ {start+33*tq+first1+2*step1-15p} {vdd} {start+33*tq+first1+2*step1+15p} 0
+ {start+34*tq+first2+2*step2-15p} 0 {start+34*tq+first2+2*step2+15p} {vdd}
+ {start+35*tq+first3+2*step3-15p} {vdd} {start+35*tq+first3+2*step3+15p} 0
+ {start+36*tq+first4+2*step4-15p} 0 {start+36*tq+first4+2*step4+15p} {vdd}
+ {start+37*tq+first5+2*step5-15p} {vdd} {start+37*tq+first5+2*step5+15p} 0
+ {start+38*tq+first6+2*step6-15p} 0 {start+38*tq+first6+2*step6+15p} {vdd}
+ {start+39*tq+first7+2*step7-15p} {vdd} {start+39*tq+first7+2*step7+15p} 0
+ {start+40*tq+first0+3*step0-15p} 0 {start+40*tq+first0+3*step0+15p} {vdd}
+ {start+41*tq+first1+3*step1-15p} {vdd} {start+41*tq+first1+3*step1+15p} 0
+ {start+42*tq+first2+3*step2-15p} 0 {start+42*tq+first2+3*step2+15p} {vdd}
+ {start+43*tq+first3+3*step3-15p} {vdd} {start+43*tq+first3+3*step3+15p} 0
+ {start+44*tq+first4+3*step4-15p} 0 {start+44*tq+first4+3*step4+15p} {vdd}
+ {start+45*tq+first5+3*step5-15p} {vdd} {start+45*tq+first5+3*step5+15p} 0
+ {start+46*tq+first6+3*step6-15p} 0 {start+46*tq+first6+3*step6+15p} {vdd}
+ {start+47*tq+first7+3*step7-15p} {vdd} {start+47*tq+first7+3*step7+15p} 0
+ {start+48*tq+first0+4*step0-15p} 0 {start+48*tq+first0+4*step0+15p} {vdd}
+ {start+49*tq+first1+4*step1-15p} {vdd} {start+49*tq+first1+4*step1+15p} 0
+ {start+50*tq+first2+4*step2-15p} 0 {start+50*tq+first2+4*step2+15p} {vdd}
+ {start+51*tq+first3+4*step3-15p} {vdd} {start+51*tq+first3+4*step3+15p} 0
+ {start+52*tq+first4+4*step4-15p} 0 {start+52*tq+first4+4*step4+15p} {vdd}
+ {start+53*tq+first5+4*step5-15p} {vdd} {start+53*tq+first5+4*step5+15p} 0
+ {start+54*tq+first6+4*step6-15p} 0 {start+54*tq+first6+4*step6+15p} {vdd}
+ {start+55*tq+first7+4*step7-15p} {vdd} {start+55*tq+first7+4*step7+15p} 0
+ {start+56*tq+first0+5*step0-15p} 0 {start+56*tq+first0+5*step0+15p} {vdd}
+ {start+57*tq+first1+5*step1-15p} {vdd} {start+57*tq+first1+5*step1+15p} 0
+ {start+58*tq+first2+5*step2-15p} 0 {start+58*tq+first2+5*step2+15p} {vdd}
+ {start+59*tq+first3+5*step3-15p} {vdd} {start+59*tq+first3+5*step3+15p} 0
+ {start+60*tq+first4+5*step4-15p} 0 {start+60*tq+first4+5*step4+15p} {vdd}
+ {start+61*tq+first5+5*step5-15p} {vdd} {start+61*tq+first5+5*step5+15p} 0
+ {start+62*tq+first6+5*step6-15p} 0 {start+62*tq+first6+5*step6+15p} {vdd}
+ {start+63*tq+first7+5*step7-15p} {vdd} {start+63*tq+first7+5*step7+15p} 0
+ {start+64*tq+first0+6*step0-15p} 0 {start+64*tq+first0+6*step0+15p} {vdd}
+ {start+65*tq+first1+6*step1-15p} {vdd} {start+65*tq+first1+6*step1+15p} 0
+ {start+66*tq+first2+6*step2-15p} 0 {start+66*tq+first2+6*step2+15p} {vdd}
+ {start+67*tq+first3+6*step3-15p} {vdd} {start+67*tq+first3+6*step3+15p} 0
+ {start+68*tq+first4+6*step4-15p} 0 {start+68*tq+first4+6*step4+15p} {vdd}
+ {start+69*tq+first5+6*step5-15p} {vdd} {start+69*tq+first5+6*step5+15p} 0
+ {start+70*tq+first6+6*step6-15p} 0 {start+70*tq+first6+6*step6+15p} {vdd}
+ {start+71*tq+first7+6*step7-15p} {vdd} {start+71*tq+first7+6*step7+15p} 0
+ {start+72*tq+first0+7*step0-15p} 0 {start+72*tq+first0+7*step0+15p} {vdd}
+ {start+73*tq+first1+7*step1-15p} {vdd} {start+73*tq+first1+7*step1+15p} 0
+ {start+74*tq+first2+7*step2-15p} 0 {start+74*tq+first2+7*step2+15p} {vdd}
+ {start+75*tq+first3+7*step3-15p} {vdd} {start+75*tq+first3+7*step3+15p} 0
+ {start+76*tq+first4+7*step4-15p} 0 {start+76*tq+first4+7*step4+15p} {vdd}
+ {start+77*tq+first5+7*step5-15p} {vdd} {start+77*tq+first5+7*step5+15p} 0
+ {start+78*tq+first6+7*step6-15p} 0 {start+78*tq+first6+7*step6+15p} {vdd}
+ {start+79*tq+first7+7*step7-15p} {vdd} {start+79*tq+first7+7*step7+15p} 0
+ {start+80*tq+first0+8*step0-15p} 0 {start+80*tq+first0+8*step0+15p} {vdd}
+ {start+81*tq+first1+8*step1-15p} {vdd} {start+81*tq+first1+8*step1+15p} 0
+ {start+82*tq+first2+8*step2-15p} 0 {start+82*tq+first2+8*step2+15p} {vdd}
+ {start+83*tq+first3+8*step3-15p} {vdd} {start+83*tq+first3+8*step3+15p} 0
+ {start+84*tq+first4+8*step4-15p} 0 {start+84*tq+first4+8*step4+15p} {vdd}
+ {start+85*tq+first5+8*step5-15p} {vdd} {start+85*tq+first5+8*step5+15p} 0
+ {start+86*tq+first6+8*step6-15p} 0 {start+86*tq+first6+8*step6+15p} {vdd}
+ {start+87*tq+first7+8*step7-15p} {vdd} {start+87*tq+first7+8*step7+15p} 0
+ {start+88*tq+first0+9*step0-15p} 0 {start+88*tq+first0+9*step0+15p} {vdd}
+ {start+89*tq+first1+9*step1-15p} {vdd} {start+89*tq+first1+9*step1+15p} 0
+ {start+90*tq+first2+9*step2-15p} 0 {start+90*tq+first2+9*step2+15p} {vdd}
+ {start+91*tq+first3+9*step3-15p} {vdd} {start+91*tq+first3+9*step3+15p} 0
+ {start+92*tq+first4+9*step4-15p} 0 {start+92*tq+first4+9*step4+15p} {vdd}
+ {start+93*tq+first5+9*step5-15p} {vdd} {start+93*tq+first5+9*step5+15p} 0
+ {start+94*tq+first6+9*step6-15p} 0 {start+94*tq+first6+9*step6+15p} {vdd}
+ {start+95*tq+first7+9*step7-15p} {vdd} {start+95*tq+first7+9*step7+15p} 0
+ {start+96*tq+first0+10*step0-15p} 0 {start+96*tq+first0+10*step0+15p} {vdd}
+ {start+97*tq+first1+10*step1-15p} {vdd} {start+97*tq+first1+10*step1+15p} 0
+ {start+98*tq+first2+10*step2-15p} 0 {start+98*tq+first2+10*step2+15p} {vdd}
+ {start+99*tq+first3+10*step3-15p} {vdd} {start+99*tq+first3+10*step3+15p} 0
+ {start+100*tq+first4+10*step4-15p} 0 {start+100*tq+first4+10*step4+15p} {vdd}
+ {start+101*tq+first5+10*step5-15p} {vdd} {start+101*tq+first5+10*step5+15p} 0
+ {start+102*tq+first6+10*step6-15p} 0 {start+102*tq+first6+10*step6+15p} {vdd}
+ {start+103*tq+first7+10*step7-15p} {vdd} {start+103*tq+first7+10*step7+15p} 0
+ {start+104*tq+first0+11*step0-15p} 0 {start+104*tq+first0+11*step0+15p} {vdd}
+ {start+105*tq+first1+11*step1-15p} {vdd} {start+105*tq+first1+11*step1+15p} 0
+ {start+106*tq+first2+11*step2-15p} 0 {start+106*tq+first2+11*step2+15p} {vdd}
+ {start+107*tq+first3+11*step3-15p} {vdd} {start+107*tq+first3+11*step3+15p} 0
+ {start+108*tq+first4+11*step4-15p} 0 {start+108*tq+first4+11*step4+15p} {vdd}
+ {start+109*tq+first5+11*step5-15p} {vdd} {start+109*tq+first5+11*step5+15p} 0
+ {start+110*tq+first6+11*step6-15p} 0 {start+110*tq+first6+11*step6+15p} {vdd}
+ {start+111*tq+first7+11*step7-15p} {vdd} {start+111*tq+first7+11*step7+15p} 0
+ {start+112*tq+first0+12*step0-15p} 0 {start+112*tq+first0+12*step0+15p} {vdd}
+ {start+113*tq+first1+12*step1-15p} {vdd} {start+113*tq+first1+12*step1+15p} 0
+ {start+114*tq+first2+12*step2-15p} 0 {start+114*tq+first2+12*step2+15p} {vdd}
+ {start+115*tq+first3+12*step3-15p} {vdd} {start+115*tq+first3+12*step3+15p} 0
+ {start+116*tq+first4+12*step4-15p} 0 {start+116*tq+first4+12*step4+15p} {vdd}
+ {start+117*tq+first5+12*step5-15p} {vdd} {start+117*tq+first5+12*step5+15p} 0
+ {start+118*tq+first6+12*step6-15p} 0 {start+118*tq+first6+12*step6+15p} {vdd}
+ {start+119*tq+first7+12*step7-15p} {vdd} {start+119*tq+first7+12*step7+15p} 0
+ )
rpulse pulse_source p 100

* DEVICES UNDER TEST
xsampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss sampler
xretimer s0 s1 s2 s3 s4 s5 s6 s7 clk0 clk1 clk2 clk3 pq_dac pqb_dac bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vdd vss retimer
vground vss 0 0

* DAC
vreference vref 0 {vref}
vgroundp dacp 0 0.35
vgroundn dacn 0 0.35
xdac pq_dac pqb_dac dacp dacn vref vdd vss dac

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

* DECIMATOR INPUT LOADS
cbit0 bit0 vss 5f
cbit1 bit1 vss 5f
cbit2 bit2 vss 5f
cbit3 bit3 vss 5f
cbit4 bit4 vss 5f
cbit5 bit5 vss 5f
cbit6 bit6 vss 5f
cbit7 bit7 vss 5f

.control
set num_threads=1
save v(pq) v(pq_dac) v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7)
let half = supply/2
let period = 8*slot
let tests = 12
let area_error = 0
let early_error = 0
let flagged = 0
let latency = 0
let early_latency = 0
let lower = vector(8)*0 - 400e-12
let steps = vector(8)*0 + 40e-12
let upper = vector(8)*0
let found = vector(8)*0

* PASSES
* A coarse pass over -400 to +80 ps finds the first offset at which each capture takes the old
* level. The pass after it sweeps the 40 ps below that offset in 8 ps steps, and the last one the
* 8 ps below the next in 1 ps steps.
let pass = 0
while pass < 3
  let used = pass eq 0 ? 13 : (pass eq 1 ? 5 : 8)
  let k = 0
  while k < 8
    let first = lower[k] + (pass eq 0 ? 0 : steps[k])
    let step = steps[k]
    alterparam first$&k = $&first
    alterparam step$&k = $&step
    let k = k + 1
  end
  reset
  let stop = clock_start + (used + 3)*period
  let step = slot/12
  tran $&step $&stop

  * LATENCIES FROM THE SINGLE PULSE OF PERIOD 1
  * pq_dac opens its windows two slots after pq, so it is looked for three slots later
  if pass eq 0
    let instant = clock_start + period
    let window_end = instant + 3*slot
    meas tran level_start find v(pq) at=$&instant > /dev/null
    meas tran level_peak max v(pq) from=$&instant to=$&window_end > /dev/null
    if level_start gt half or level_peak lt half
      echo "no reference pulse on pq"
      quit 1
    end
    meas tran rising when v(pq)=$&half rise=1 from=$&instant to=$&window_end > /dev/null
    let fall_end = rising + 2*slot
    meas tran falling when v(pq)=$&half fall=1 from=$&rising to=$&fall_end > /dev/null
    let early_latency = (rising - instant + falling - instant - slot)/2
    let dac_start = instant + 2*slot
    let dac_end = instant + 5*slot
    meas tran level_start find v(pq_dac) at=$&dac_start > /dev/null
    meas tran level_peak max v(pq_dac) from=$&dac_start to=$&dac_end > /dev/null
    if level_start gt half or level_peak lt half
      echo "no reference pulse on pq_dac"
      quit 1
    end
    meas tran rising when v(pq_dac)=$&half rise=1 from=$&dac_start to=$&dac_end > /dev/null
    let fall_end = rising + 2*slot
    meas tran falling when v(pq_dac)=$&half fall=1 from=$&rising to=$&fall_end > /dev/null
    let latency = (rising - instant + falling - instant - slot)/2
  end

  * SLOT AREAS AND DECISIONS
  * the area of pq_dac over each slot, shifted by its latency, against the retimed bit times T_Q;
  * the early pq is held to the same bits
  let late = vector(8)*0 + 99
  let n = 0
  while n < used
    let read_time = clock_start + (n + 4)*period - clock_edge
    let k = 0
    while k < 8
      let instant = clock_start + (8*(n + 2) + k)*slot
      meas tran bit find v(bit$&k) at=$&read_time > /dev/null
      let decision = bit gt half
      let from_time = instant + latency
      let to_time = from_time + slot
      meas tran area integ v(pq_dac) from=$&from_time to=$&to_time > /dev/null
      let error = abs(area/supply - decision*slot)
      let area_error = area_error gt error ? area_error : error
      let from_time = instant + early_latency
      let to_time = from_time + slot
      meas tran area integ v(pq) from=$&from_time to=$&to_time > /dev/null
      let early = abs(area/supply - decision*slot)
      let early_error = early_error gt early ? early_error : early
      if pass eq 2
        let flagged = flagged + (error gt 0.1*slot)
      end
      * the old level is low at the even instants and high at the odd ones
      let old_level = k - 2*floor(k/2)
      if decision eq old_level and late[k] eq 99
        let late[k] = n
      end
      let k = k + 1
    end
    let n = n + 1
  end

  * NARROWING
  let k = 0
  while k < 8
    let first = lower[k] + (pass eq 0 ? 0 : steps[k])
    if late[k] eq 99 or late[k] eq 0
      if pass eq 0
        echo "instant $&k: the coarse sweep did not cross the decision point"
        quit 1
      end
      let late[k] = late[k] eq 0 ? 0 : used
    end
    let upper[k] = first + late[k]*steps[k]
    let lower[k] = upper[k] - steps[k]
    let found[k] = found[k] + 1
    let steps[k] = steps[k]/(pass eq 0 ? 5 : 8)
    let k = k + 1
  end
  let pass = pass + 1
end

let pq_area_error_ps = area_error*1e12
let early_area_error_ps = early_error*1e12
let aperture_ps = flagged*1
let latency_ps = latency*1e12
let early_latency_ps = early_latency*1e12
let k = 0
while k < 8
  let offset_ps = upper[k]*1e12
  echo "decision_offset_ps_$&k = $&offset_ps"
  let k = k + 1
end
echo "pq_area_error_ps = $&pq_area_error_ps"
echo "early_pq_area_error_ps = $&early_area_error_ps"
echo "aperture_ps = $&aperture_ps"
echo "aperture_latency_ps = $&latency_ps"
echo "early_latency_ps = $&early_latency_ps"
.endc

.end
