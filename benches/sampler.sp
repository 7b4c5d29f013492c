Sampler and retimer, p stepped by T_Q through the eight sampling instants

.include ../cells/dac.spice

.param tq=625p edge=50p start=1n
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
* p is high over the slot windows of each pattern, with its edges half a slot from the instants
vpulse pulse_source 0 pwl(
+ 0 0 {start+(16-0.5)*tq-15p} 0 {start+(16-0.5)*tq+15p} {vdd}
+ {start+(17-0.5)*tq-15p} {vdd} {start+(17-0.5)*tq+15p} 0
+ {start+(25-0.5)*tq-15p} 0 {start+(25-0.5)*tq+15p} {vdd}
+ {start+(26-0.5)*tq-15p} {vdd} {start+(26-0.5)*tq+15p} 0
+ {start+(34-0.5)*tq-15p} 0 {start+(34-0.5)*tq+15p} {vdd}
+ {start+(35-0.5)*tq-15p} {vdd} {start+(35-0.5)*tq+15p} 0
+ {start+(43-0.5)*tq-15p} 0 {start+(43-0.5)*tq+15p} {vdd}
+ {start+(44-0.5)*tq-15p} {vdd} {start+(44-0.5)*tq+15p} 0
+ {start+(52-0.5)*tq-15p} 0 {start+(52-0.5)*tq+15p} {vdd}
+ {start+(53-0.5)*tq-15p} {vdd} {start+(53-0.5)*tq+15p} 0
+ {start+(61-0.5)*tq-15p} 0 {start+(61-0.5)*tq+15p} {vdd}
+ {start+(62-0.5)*tq-15p} {vdd} {start+(62-0.5)*tq+15p} 0
+ {start+(70-0.5)*tq-15p} 0 {start+(70-0.5)*tq+15p} {vdd}
+ {start+(71-0.5)*tq-15p} {vdd} {start+(71-0.5)*tq+15p} 0
+ {start+(79-0.5)*tq-15p} 0 {start+(79-0.5)*tq+15p} {vdd}
+ {start+(80-0.5)*tq-15p} {vdd} {start+(80-0.5)*tq+15p} 0
+ {start+(84-0.5)*tq-15p} 0 {start+(84-0.5)*tq+15p} {vdd}
+ {start+(92-0.5)*tq-15p} {vdd} {start+(92-0.5)*tq+15p} 0
+ {start+(98-0.5)*tq-15p} 0 {start+(98-0.5)*tq+15p} {vdd}
+ {start+(102-0.5)*tq-15p} {vdd} {start+(102-0.5)*tq+15p} 0
+ {start+(104-0.5)*tq-15p} 0 {start+(104-0.5)*tq+15p} {vdd}
+ {start+(113-0.5)*tq-15p} {vdd} {start+(113-0.5)*tq+15p} 0
+ {start+(114-0.5)*tq-15p} 0 {start+(114-0.5)*tq+15p} {vdd}
+ {start+(115-0.5)*tq-15p} {vdd} {start+(115-0.5)*tq+15p} 0
+ {start+(116-0.5)*tq-15p} 0 {start+(116-0.5)*tq+15p} {vdd}
+ {start+(117-0.5)*tq-15p} {vdd} {start+(117-0.5)*tq+15p} 0
+ {start+(118-0.5)*tq-15p} 0 {start+(118-0.5)*tq+15p} {vdd}
+ {start+(119-0.5)*tq-15p} {vdd} {start+(119-0.5)*tq+15p} 0
+ {start+(121-0.5)*tq-15p} 0 {start+(121-0.5)*tq+15p} {vdd}
+ {start+(122-0.5)*tq-15p} {vdd} {start+(122-0.5)*tq+15p} 0
+ {start+(123-0.5)*tq-15p} 0 {start+(123-0.5)*tq+15p} {vdd}
+ {start+(124-0.5)*tq-15p} {vdd} {start+(124-0.5)*tq+15p} 0
+ {start+(125-0.5)*tq-15p} 0 {start+(125-0.5)*tq+15p} {vdd}
+ {start+(126-0.5)*tq-15p} {vdd} {start+(126-0.5)*tq+15p} 0
+ {start+(127-0.5)*tq-15p} 0 {start+(127-0.5)*tq+15p} {vdd}
+ {start+(128-0.5)*tq-15p} {vdd} {start+(128-0.5)*tq+15p} 0
+ )
rpulse pulse_source p 100

* DEVICES UNDER TEST
xsampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss sampler
xretimer s0 s1 s2 s3 s4 s5 s6 s7 clk0 clk1 clk2 clk3 pq_dac pqb_dac
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vdd vss retimer
vground vss 0 0

* EARLY MERGE LOADS
* G and R_ELD pulse drivers of the NSQ
xpq_load0_n pq_load pq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq_load0_p pq_load pq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpq_load1_n pq_load pq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq_load1_p pq_load pq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpq_load2_n pq_load pq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq_load2_p pq_load pq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb_load0_n pqb_load pqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb_load0_p pqb_load pqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb_load1_n pqb_load pqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb_load1_p pqb_load pqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb_load2_n pqb_load pqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb_load2_p pqb_load pqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cpq_load pq_load vss 10f
cpqb_load pqb_load vss 10f

* DAC
* the DAC's own drivers and branches, into integrator inputs held at their common mode
vreference vref 0 {vref}
vvirtual_ground virtual_ground 0 0.35
xdac pq_dac pqb_dac virtual_ground virtual_ground vref vdd vss dac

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
save v(pq_dac) v(pqb_dac) v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7)
set fast_bit_errors = 0

foreach range 0 1
  if $range eq 1
    * the slow range reruns the same netlist with its own slot, edges and start
    alterparam tq=2.5n
    alterparam edge=200p
    alterparam start=4n
    reset
  end
  let stop = clock_start + 19*8*slot
  let step = slot/25
  * Start from rest, because the operating point fails to converge at ss, 1.32 V and -40 C.
  * The two lead periods are not judged.
  tran $&step $&stop uic
  let lead = 2
  let words_total = 15
  compose words values 1 2 4 8 16 32 64 128 240 15 60 255 85 170 0
  compose weights values 1 2 4 8 16 32 64 128
  let half = supply/2
  let period = 8*slot

  * LATENCY FROM THE SINGLE-INSTANT PATTERNS
  * each single pulse must rise on pq_dac two slots after its instant, plus the gate delays, and
  * fall one slot later
  let rise_latency = vector(8)*0
  let fall_latency = vector(8)*0
  let missing_edges = 0
  let j = 0
  while j < 8
    let instant = clock_start + ((lead + j)*8 + j)*slot
    let window_start = instant + slot
    let window_end = instant + 4*slot
    let rise_latency[j] = 3*slot
    let fall_latency[j] = 3*slot
    meas tran level_start find v(pq_dac) at=$&window_start > /dev/null
    meas tran level_peak max v(pq_dac) from=$&window_start to=$&window_end > /dev/null
    if level_start lt half and level_peak gt half
      meas tran rising when v(pq_dac)=$&half rise=1 from=$&window_start to=$&window_end > /dev/null
      let fall_end = rising + 2*slot
      meas tran level_end find v(pq_dac) at=$&fall_end > /dev/null
      let rise_latency[j] = rising - instant
      if level_end lt half
        meas tran falling when v(pq_dac)=$&half fall=1 from=$&rising to=$&fall_end > /dev/null
        let fall_latency[j] = falling - instant - slot
      else
        let missing_edges = missing_edges + 1
      end
    else
      let missing_edges = missing_edges + 2
    end
    let j = j + 1
  end
  let latency_max = maximum(rise_latency) gt maximum(fall_latency) ? maximum(rise_latency) : maximum(fall_latency)
  let latency_min = minimum(rise_latency) lt minimum(fall_latency) ? minimum(rise_latency) : minimum(fall_latency)
  let latency_mean = (mean(rise_latency) + mean(fall_latency))/2

  * SLOT AGREEMENT
  * the wider of the spreads of the eight rising and the eight falling edges
  let rise_spread = maximum(rise_latency) - minimum(rise_latency)
  let fall_spread = maximum(fall_latency) - minimum(fall_latency)
  let slot_agreement = rise_spread gt fall_spread ? rise_spread : fall_spread

  * RETIMED WORDS, MID-SLOT PQ_DAC AND PATTERNED EDGES
  * The decimator takes word n on the clk0 rising edge two clocks after its instant 0, so every bit
  * is read half a slot before and half a slot after that edge. pq_dac is read half a slot after
  * its mean latency. Each pq_dac edge of the patterns is timed against the single-instant edge
  * of the same slot, which shows how far earlier slots move it. Each bit change is timed from
  * the clk0 rising edge a clock before the one that reads it, the decimator's input delay.
  let bit_errors = 0
  let pq_errors = missing_edges
  let edge_deviation = 0
  let missing_patterned = 0
  let bits_delay_max = 0
  let bits_delay_min = period
  let expected_rises = 0
  let previous = 0
  let n = 0
  while n < words_total
    let word = words[n]
    let edge_time = clock_start + (lead + n + 2)*period
    let setup_time = edge_time - slot/2
    let hold_time = edge_time + slot/2
    let k = 0
    while k < 8
      let expected = floor(word/weights[k]) - 2*floor(word/(2*weights[k]))
      meas tran level find v(bit$&k) at=$&setup_time > /dev/null
      let bit_errors = bit_errors + ((level gt half) ne expected)
      meas tran level find v(bit$&k) at=$&hold_time > /dev/null
      let bit_errors = bit_errors + ((level gt half) ne expected)
      if n gt 0
        let m = n - 1
        let before = floor(words[m]/weights[k]) - 2*floor(words[m]/(2*weights[k]))
        if expected ne before
          let from_time = edge_time - period + slot/2
          meas tran level_from find v(bit$&k) at=$&from_time > /dev/null
          meas tran level_to find v(bit$&k) at=$&setup_time > /dev/null
          if ((level_from gt half) eq before) and ((level_to gt half) eq expected)
            meas tran change when v(bit$&k)=$&half cross=1 from=$&from_time to=$&setup_time > /dev/null
            let delay = change - (edge_time - period)
            let bits_delay_max = bits_delay_max gt delay ? bits_delay_max : delay
            let bits_delay_min = bits_delay_min lt delay ? bits_delay_min : delay
          end
        end
      end
      let slot_time = clock_start + ((lead + n)*8 + k)*slot + latency_mean + slot/2
      meas tran level find v(pq_dac) at=$&slot_time > /dev/null
      let pq_errors = pq_errors + ((level gt half) ne expected)
      meas tran level find v(pqb_dac) at=$&slot_time > /dev/null
      let pq_errors = pq_errors + ((level gt half) eq expected)
      if expected ne previous
        let slot_start = clock_start + ((lead + n)*8 + k)*slot
        if expected gt previous
          let nominal = slot_start + rise_latency[k]
        else
          let prior = k - 1 + 8*(k eq 0)
          let nominal = slot_start + fall_latency[prior]
        end
        let from_time = nominal - slot/2
        let to_time = nominal + slot/2
        meas tran level_before find v(pq_dac) at=$&from_time > /dev/null
        meas tran level_after find v(pq_dac) at=$&to_time > /dev/null
        if ((level_before gt half) eq previous) and ((level_after gt half) eq expected)
          if expected gt previous
            meas tran edge when v(pq_dac)=$&half rise=1 from=$&from_time to=$&to_time > /dev/null
          else
            meas tran edge when v(pq_dac)=$&half fall=1 from=$&from_time to=$&to_time > /dev/null
          end
          let deviation = abs(edge - nominal)
          let edge_deviation = edge_deviation gt deviation ? edge_deviation : deviation
        else
          let missing_patterned = missing_patterned + 1
        end
      end
      let expected_rises = expected_rises + (expected gt previous)
      let previous = expected
      let k = k + 1
    end
    let n = n + 1
  end

  * EXTRA PQ_DAC EDGES (GLITCHES)
  let above = v(pq_dac) gt half
  let count = length(above)
  let counted = time gt (clock_start + (lead - 0.5)*period + latency_mean)
  let new_high = above[1,count-1]*(1 - above[0,count-2])*counted[1,count-1]
  let pq_glitches = abs(mean(new_high)*(count - 1) - expected_rises)
  let pq_errors = pq_errors + missing_patterned

  let latency_ps = latency_max*1e12
  let latency_spread_ps = (latency_max - latency_min)*1e12
  let latency_rise_ps = mean(rise_latency)*1e12
  let latency_fall_ps = mean(fall_latency)*1e12
  let slot_agreement_ps = slot_agreement*1e12
  let edge_deviation_ps = edge_deviation*1e12
  let bits_delay_max_ps = bits_delay_max*1e12
  let bits_delay_min_ps = bits_delay_min*1e12
  if $range eq 0
    echo "pq_errors = $&pq_errors"
    echo "pq_glitches = $&pq_glitches"
    echo "latency_ps = $&latency_ps"
    echo "latency_spread_ps = $&latency_spread_ps"
    echo "latency_rise_ps = $&latency_rise_ps"
    echo "latency_fall_ps = $&latency_fall_ps"
    echo "slot_agreement_ps = $&slot_agreement_ps"
    echo "edge_deviation_ps = $&edge_deviation_ps"
    echo "bits_delay_max_ps = $&bits_delay_max_ps"
    echo "bits_delay_min_ps = $&bits_delay_min_ps"
    echo "bit_errors_fast = $&bit_errors"
    set fast_bit_errors = "$&bit_errors"
  else
    echo "pq_errors_slow = $&pq_errors"
    echo "pq_glitches_slow = $&pq_glitches"
    echo "latency_slow_ps = $&latency_ps"
    echo "latency_rise_slow_ps = $&latency_rise_ps"
    echo "latency_fall_slow_ps = $&latency_fall_ps"
    echo "slot_agreement_slow_ps = $&slot_agreement_ps"
    echo "edge_deviation_slow_ps = $&edge_deviation_ps"
    echo "bits_delay_max_slow_ps = $&bits_delay_max_ps"
    echo "bits_delay_min_slow_ps = $&bits_delay_min_ps"
    echo "bit_errors_slow = $&bit_errors"
    let total_bit_errors = bit_errors + $fast_bit_errors
    echo "bit_errors = $&total_bit_errors"
  end
end
.endc

.end
