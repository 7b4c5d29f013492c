comparator offset, loaded by the first delay stage
vdd vdd 0 {vdd}
vcm cm 0 0.35
vdiff diff 0 0
ep inp_s cm diff 0 0.5
en inn_s cm diff 0 -0.5
rinp inp_s inp 100
rinn inn_s inn 100
* bias sink of the OTA's mirror, fast range
iicomp icomp 0 20u
xdut inp inn out icomp vdd 0 comparator
* trip level at half the supply
rhalf1 vdd half 10k
rhalf2 half 0 10k
* first delay stage as in the NSQ
xloadp d1o out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadn d1o out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrload d1o d1 0 rppd w=1u l=10u
xcload d1 0 cap_cmim w=2u l=2u
.control
set num_threads=1
save out diff half
dc vdiff -40m 40m 0.05m
meas dc vtrip find v(diff) when v(out)=v(half)
if vtrip > -1
  let offset = vtrip*1000
  echo "offset_mv = $&offset"
end
let gain = deriv(v(out))
meas dc gainmax max gain
echo "gain_max = $&gainmax"
.endc
.end
