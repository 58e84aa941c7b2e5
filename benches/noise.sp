* noise: the TIA's input-referred current noise at 50 kHz, 5 pF at in (the sensor), 2 pF at out,
* from .noise with an AC current source into in; and the op-amp's own input-referred voltage noise,
* as a follower (a copy of ota alone), at 50 kHz and its 1/f corner.
* The kit's res_xhigh_po makes no thermal noise in ngspice 45 and holds its value flat in
* temperature. R_f,sim is the run's own |Z_t| at 10 Hz; the .noise run carries a noiseless G-element
* of 1/R_f(T) - 1/R_f,sim between in and out, so that the op-amp's noise is referred through R_f(T)
* (*R_f's temperature coefficient in the noise and loop benches*, case 1); then
* in_pa = sqrt(in_sim^2 + 4kT/R_f(T)). fc_khz is where the follower's input noise power is twice its
* value at 1 MHz (the white floor). I_bias is the design's constant, 12 uA (*Sizing of the TIA*).
.param dg = 0
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
Vb vb 0 0.9
Iin 0 in dc 0 ac 1
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
Gfix in out in out {dg}
CL out 0 2p
Ibf ibias_f 0 12.0u
Vinf inp_f 0 dc 0.9 ac 1
Xotaf inp_f out_f out_f ibias_f vdd 0 ota
CLf out_f 0 2p

.include "$ROOT/benches/rf_temperature.inc"

.control
ac lin 1 10 10
let rfsim = vm(out)
let rft = rf_at_temp(rfsim, $rf_sheet, $rf_dt)
let dgfix = 1/rft - 1/rfsim
let irf2 = 4*1.380649e-23*($rf_temp + 273.15)/rft
set irf2 = $&irf2
let rf_t_kohm = rft/1e3
echo "rf_t_kohm = $&rf_t_kohm"
alterparam dg = $&dgfix
reset
* ngspice's meas does not read noise plots: each figure is read from the spectrum (setplot
* previous: the plot before the integrated one), at a sweep point or by interpolation in log f
noise v(out) Iin lin 3 40k 60k
setplot previous
let isp = inoise_spectrum
let in_sim = isp[1]
set in_sim = $&in_sim
noise v(out_f) Vinf lin 3 40k 60k
setplot previous
let vsp = inoise_spectrum
let vn = vsp[1]
set vn = $&vn
noise v(out_f) Vinf dec 20 10 10meg
setplot previous
let fr = real(frequency)
let vsp = inoise_spectrum
let n = length(fr)
* 10 Hz at point 0, 20 points a decade: 1 MHz is point 100
let vw = vsp[100]
let vc = vw*sqrt(2)
let k = 1
let fc = -1
while k < n
  let v1 = vsp[k-1]
  let v2 = vsp[k]
  if fc < 0
    if v1 > vc
      if v2 <= vc
        let t = (log(vc) - log(v1))/(log(v2) - log(v1))
        let fc = fr[k-1]*exp(t*(log(fr[k]) - log(fr[k-1])))
      end
    end
  end
  let k = k + 1
end
let in_sim_pa = $in_sim*1e12
let in_pa = sqrt($in_sim^2 + $irf2)*1e12
let vn_nv = $vn*1e9
let fc_khz = fc/1e3
echo "in_sim_pa = $&in_sim_pa"
echo "in_pa = $&in_pa"
echo "vn_nv = $&vn_nv"
echo "fc_khz = $&fc_khz"
.endc
.end
