* noise: the TIA's input-referred current noise at 50 kHz, and the op-amp's voltage noise and 1/f corner
.param dg = 0
Vdd vdd 0 {vdd}

* TIA, 5 pF sensor at in
Ib ibias 0 12.0u
Vb vb 0 0.9
Iin 0 in dc 0 ac 1
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
Gfix in out in out {dg}
CL out 0 2p

* op-amp alone, as a follower
Ibf ibias_f 0 12.0u
Vinf inp_f 0 dc 0.9 ac 1
Xotaf inp_f out_f out_f ibias_f vdd 0 ota
CLf out_f 0 2p

* Held at V_b, because after alterparam and reset ngspice can settle in another operating point.
.nodeset v(in)=0.9 v(out)=0.9 v(out_f)=0.9

.include "$ROOT/benches/rf_temperature.inc"

.control
* R_f,sim from |Z_t| at 10 Hz. ngspice 45 holds res_xhigh_po flat in temperature, so a noiseless
* G-element of 1/R_f(T) - 1/R_f,sim refers the op-amp's noise through R_f(T) (*R_f's temperature
* coefficient in the noise and loop benches*).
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

* meas cannot read noise plots, so each figure is read from the spectrum at a sweep point or by
* interpolation in log f. setplot previous picks the plot before the integrated one.

* TIA at 50 kHz
noise v(out) Iin lin 3 40k 60k
setplot previous
let tia_spectrum = inoise_spectrum
let in_sim = tia_spectrum[1]
set in_sim = $&in_sim

* follower at 50 kHz
noise v(out_f) Vinf lin 3 40k 60k
setplot previous
let follower_spectrum = inoise_spectrum
let vn = follower_spectrum[1]
set vn = $&vn

* 1/f corner: noise power twice the 1 MHz white floor.
noise v(out_f) Vinf dec 20 10 10meg
setplot previous
let f = real(frequency)
let follower_spectrum = inoise_spectrum
let n = length(f)
* 1 MHz is point 100
let v_white = follower_spectrum[100]
let v_corner = v_white*sqrt(2)

* first fall through v_corner
let k = 1
let fc = -1
while k < n
  let v1 = follower_spectrum[k-1]
  let v2 = follower_spectrum[k]
  if fc < 0
    if v1 > v_corner
      if v2 <= v_corner
        let t = (log(v_corner) - log(v1))/(log(v2) - log(v1))
        let fc = f[k-1]*exp(t*(log(f[k]) - log(f[k-1])))
      end
    end
  end
  let k = k + 1
end

* The kit's resistor makes no noise in ngspice 45, so R_f(T)'s is added in quadrature.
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
