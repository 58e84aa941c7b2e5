* slew: the op-amp as a follower into 2 pF, inp stepped 0.5 V to 1.0 V and back
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
* inside every corner's input range
Vin inp 0 pulse(0.5 1.0 1u 1n 1n 4u 10u)
Xota inp out out ibias vdd 0 ota
CL out 0 2p
.control
tran 2n 10u

* 20-80 % of each edge
meas tran t_r20 when v(out)=0.6 rise=1
meas tran t_r80 when v(out)=0.9 rise=1
meas tran t_f80 when v(out)=0.9 fall=1
meas tran t_f20 when v(out)=0.6 fall=1
let rise_vus = 0.3/(t_r80 - t_r20)/1e6
let fall_vus = 0.3/(t_f20 - t_f80)/1e6

* slower edge
let slew_vus = rise_vus
if fall_vus < rise_vus
  let slew_vus = fall_vus
end
echo "rise_vus = $&rise_vus"
echo "fall_vus = $&fall_vus"
echo "slew_vus = $&slew_vus"
.endc
.end
