* composite_spread: R_f as res_xhigh_po in series with a positive-tc kit resistor, over the crossings
* Run in this folder with PDK_ROOT set: OMP_NUM_THREADS=1 ngspice -b composite_spread.sp
* Each candidate was sized at tt, nominal res, 27 C for 500 kOhm in all, with the positive part's
* share -tc1_x/(tc1_p - tc1_x) that cancels the first-order coefficients (tc1_x = -2.47e-3/K at
* 2000 Ohm/sq, tc1_p from the .model card).
*   k  name   positive part                       share    res_xhigh_po_0p69 part
*   0  nd042  res_generic_nd w 0.42 l 1155.565    0.6346   3 x l 19.305
*   1  nd070  res_generic_nd w 0.7 l 1895.975     0.6346   3 x l 19.305
*   2  nd100  res_generic_nd w 1 l 2689.265       0.6346   3 x l 19.305
*   3  pd042  res_generic_pd w 0.42 l 712.81      0.6624   3 x l 17.84
*   4  nw200  .model rnwell w 2 l 367.555         0.6248   3 x l 19.82
* The positive part is its subckt's own resistor line (.model rndiff, rpdiff, rnwell) and its two
* junctions, each w l / 2 in area and w + l in perimeter, as the kit draws res_generic_nd and _pd.
* The kit has no n-well resistor device, so nw200 takes the n-well to substrate card.
* The junctions are measured alone on a 0.9 V source and put into the TIA as linear capacitors of that
* value, half at each end. The diode cards carry rs = 9e-10 Ohm per unit area, and with a junction on a
* high-impedance node ngspice 45 stops on a singular matrix.
* ngspice 45 holds res_xhigh_po flat in temperature, so each TIA carries a noiseless G-element of
* 1/R_x(T) - 1/R_x,sim across its res_xhigh_po part, with R_x(T) from .model resbody and reshead. The
* positive part takes its tc from ngspice. The op-amp is ideal (gain 1e6), C_f is four 10 x 10 um
* cap_mim_m3_1 across the whole R_f, C_s is 5 pF, and the positive part sits on the out side.

.control
* circbyline writes in lower case, so the kit's files are named from its own folder.
cd $PDK_ROOT/sky130A/libs.tech/combined

* extremes of each candidate over the crossings
setplot new
set acc = $curplot
let zmin = vector(5)*0 + 1e9
let zmax = vector(5)*0
let rmin = vector(5)*0 + 1e9
let rmax = vector(5)*0
let rx = vector(5)*0
let rp = vector(5)*0
let cj = vector(5)*0
let cjp = vector(2)*0
let w = 2*pi*50e3
set omega = "$&w"
set names = ( nd042 nd070 nd100 pd042 nw200 )

foreach process tt ss ff sf fs
  foreach res low nom high
    set fet_file = continuous/parameters_fet_{$process}.spice
    set res_file = continuous/parameters_res_{$res}.spice
    set cap_file = continuous/parameters_cap_{$res}.spice
    circbyline * composite R_f at $process, res and cap $res
    circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
    circbyline .include $fet_file
    circbyline .include $res_file
    circbyline .include $cap_file
    circbyline .include continuous/models_global.spice
    circbyline .include continuous/models_diodes.spice
    circbyline .include continuous/models_resistors.spice
    circbyline .include continuous/models_capacitors.spice
    circbyline .include rescap/sky130_fd_pr__model__res.model.spice
    circbyline vhi hi 0 1.8
    circbyline vvb vb 0 0.9
    circbyline brs rs 0 v = sw_sky130_fd_pr__res_xhigh_po_rs
    circbyline bhead head 0 v = 188.2/(0.69-0.056+2*sw_polycd+1.41)*sw_poly_head_res
    circbyline .subckt cf a b
    circbyline x0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    circbyline x1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    circbyline x2 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    circbyline x3 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    circbyline .ends
    * 0: nd042
    circbyline .subckt xpart0 a m
    circbyline x0 a n1 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline x1 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline x2 n2 m 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline .ends
    circbyline i0 0 a0 0.2u
    circbyline xx0 a0 m0 xpart0
    circbyline rp0 m0 vb rndiff w=0.42 l=1155.565
    circbyline vc0 c0 0 dc 0.9 ac 1
    circbyline xj0a 0 c0 sky130_fd_pr__diode_pw2nd_05v5 area=242.66865 perim=1155.985
    circbyline xj0b 0 c0 sky130_fd_pr__diode_pw2nd_05v5 area=242.66865 perim=1155.985
    circbyline iz0 0 in0 dc 0 ac 1
    circbyline cs0 in0 0 5p
    circbyline ez0 out0 0 vb in0 1e6
    circbyline xz0 in0 mz0 xpart0
    circbyline rz0 mz0 out0 rndiff w=0.42 l=1155.565
    circbyline cjm0 mz0 0 1f
    circbyline cjo0 out0 0 1f
    circbyline xf0 in0 out0 cf
    circbyline gf0 in0 mz0 in0 mz0 0
    * 1: nd070
    circbyline .subckt xpart1 a m
    circbyline x0 a n1 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline x1 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline x2 n2 m 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline .ends
    circbyline i1 0 a1 0.2u
    circbyline xx1 a1 m1 xpart1
    circbyline rp1 m1 vb rndiff w=0.7 l=1895.975
    circbyline vc1 c1 0 dc 0.9 ac 1
    circbyline xj1a 0 c1 sky130_fd_pr__diode_pw2nd_05v5 area=663.59125 perim=1896.675
    circbyline xj1b 0 c1 sky130_fd_pr__diode_pw2nd_05v5 area=663.59125 perim=1896.675
    circbyline iz1 0 in1 dc 0 ac 1
    circbyline cs1 in1 0 5p
    circbyline ez1 out1 0 vb in1 1e6
    circbyline xz1 in1 mz1 xpart1
    circbyline rz1 mz1 out1 rndiff w=0.7 l=1895.975
    circbyline cjm1 mz1 0 1f
    circbyline cjo1 out1 0 1f
    circbyline xf1 in1 out1 cf
    circbyline gf1 in1 mz1 in1 mz1 0
    * 2: nd100
    circbyline .subckt xpart2 a m
    circbyline x0 a n1 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline x1 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline x2 n2 m 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.305
    circbyline .ends
    circbyline i2 0 a2 0.2u
    circbyline xx2 a2 m2 xpart2
    circbyline rp2 m2 vb rndiff w=1.0 l=2689.265
    circbyline vc2 c2 0 dc 0.9 ac 1
    circbyline xj2a 0 c2 sky130_fd_pr__diode_pw2nd_05v5 area=1344.6325 perim=2690.265
    circbyline xj2b 0 c2 sky130_fd_pr__diode_pw2nd_05v5 area=1344.6325 perim=2690.265
    circbyline iz2 0 in2 dc 0 ac 1
    circbyline cs2 in2 0 5p
    circbyline ez2 out2 0 vb in2 1e6
    circbyline xz2 in2 mz2 xpart2
    circbyline rz2 mz2 out2 rndiff w=1.0 l=2689.265
    circbyline cjm2 mz2 0 1f
    circbyline cjo2 out2 0 1f
    circbyline xf2 in2 out2 cf
    circbyline gf2 in2 mz2 in2 mz2 0
    * 3: pd042
    circbyline .subckt xpart3 a m
    circbyline x0 a n1 0 sky130_fd_pr__res_xhigh_po_0p69 l=17.84
    circbyline x1 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p69 l=17.84
    circbyline x2 n2 m 0 sky130_fd_pr__res_xhigh_po_0p69 l=17.84
    circbyline .ends
    circbyline i3 0 a3 0.2u
    circbyline xx3 a3 m3 xpart3
    circbyline rp3 m3 vb rpdiff w=0.42 l=712.81
    circbyline vc3 c3 0 dc 0.9 ac 1
    circbyline xj3a c3 hi sky130_fd_pr__model__parasitic__diode_pd2nw area=149.6901 perim=713.23
    circbyline xj3b c3 hi sky130_fd_pr__model__parasitic__diode_pd2nw area=149.6901 perim=713.23
    circbyline iz3 0 in3 dc 0 ac 1
    circbyline cs3 in3 0 5p
    circbyline ez3 out3 0 vb in3 1e6
    circbyline xz3 in3 mz3 xpart3
    circbyline rz3 mz3 out3 rpdiff w=0.42 l=712.81
    circbyline cjm3 mz3 0 1f
    circbyline cjo3 out3 0 1f
    circbyline xf3 in3 out3 cf
    circbyline gf3 in3 mz3 in3 mz3 0
    * 4: nw200
    circbyline .subckt xpart4 a m
    circbyline x0 a n1 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.82
    circbyline x1 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.82
    circbyline x2 n2 m 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.82
    circbyline .ends
    circbyline i4 0 a4 0.2u
    circbyline xx4 a4 m4 xpart4
    circbyline rp4 m4 vb rnwell w=2.0 l=367.555
    circbyline vc4 c4 0 dc 0.9 ac 1
    circbyline xj4a 0 c4 sky130_fd_pr__model__parasitic__diode_pd2nw area=367.555 perim=369.555
    circbyline xj4b 0 c4 sky130_fd_pr__model__parasitic__diode_pd2nw area=367.555 perim=369.555
    circbyline iz4 0 in4 dc 0 ac 1
    circbyline cs4 in4 0 5p
    circbyline ez4 out4 0 vb in4 1e6
    circbyline xz4 in4 mz4 xpart4
    circbyline rz4 mz4 out4 rnwell w=2.0 l=367.555
    circbyline cjm4 mz4 0 1f
    circbyline cjo4 out4 0 1f
    circbyline xf4 in4 out4 cf
    circbyline gf4 in4 mz4 in4 mz4 0
    * pd042's p+ to n-well junction by the kit's diode_pd2nw_05v5 card
    circbyline vcp cp 0 dc 0.9 ac 1
    circbyline xjpa cp hi sky130_fd_pr__diode_pd2nw_05v5 area=149.69 perim=713.23
    circbyline xjpb cp hi sky130_fd_pr__diode_pd2nw_05v5 area=149.69 perim=713.23
    circbyline .end

    foreach temp_c -40 27 125
      if $temp_c < 0
        set tname = m40c
      else
        set tname = "{$temp_c}c"
      end
      option temp = $temp_c
      op
      let rs = v(rs)
      let tc1 = -1.47e-3 - 5e-7*rs
      let dt = $temp_c - 25
      let body_factor = 1 + tc1*dt + 2.7e-6*dt*dt
      let head_factor = 1 - 4.3e-4*dt - 1.3e-5*dt*dt
      let heads = 6*v(head)
      let rx_sim = vector(5)
      let rp = vector(5)
      foreach k 0 1 2 3 4
        let rx_sim[{$k}] = (v(a{$k}) - v(m{$k}))/0.2e-6
        let rp[{$k}] = (v(m{$k}) - 0.9)/0.2e-6
      end
      let rx = (rx_sim - heads)*body_factor + heads*head_factor
      let dg = 1/rx - 1/rx_sim
      * An analysis's vectors are gone from view after the next one, so these are kept aside.
      foreach k 0 1 2 3 4
        let {$acc}.rx[{$k}] = rx[{$k}]
        let {$acc}.rp[{$k}] = rp[{$k}]
        let scalar = dg[{$k}]
        set dg{$k} = "$&scalar"
      end
      alter gf0 gain = $dg0
      alter gf1 gain = $dg1
      alter gf2 gain = $dg2
      alter gf3 gain = $dg3
      alter gf4 gain = $dg4

      * junctions at 0.9 V, then the TIA with half of each at either end of the positive part
      ac lin 1 50e3 50e3
      let cj = vector(5)
      foreach k 0 1 2 3 4
        let cj[{$k}] = -imag(i(vc{$k}))/$omega
      end
      let {$acc}.cjp[0] = -imag(i(vcp))/$omega
      foreach k 0 1 2 3 4
        let {$acc}.cj[{$k}] = cj[{$k}]
        let scalar = cj[{$k}]/2
        set ch{$k} = "$&scalar"
      end
      alter cjm0 c = $ch0
      alter cjo0 c = $ch0
      alter cjm1 c = $ch1
      alter cjo1 c = $ch1
      alter cjm2 c = $ch2
      alter cjo2 c = $ch2
      alter cjm3 c = $ch3
      alter cjo3 c = $ch3
      alter cjm4 c = $ch4
      alter cjo4 c = $ch4
      ac lin 1 50e3 50e3

      set k = 0
      foreach name $names
        let zt_kohm = abs(v(out{$k}))/1e3
        let rf_kohm = ({$acc}.rx[{$k}] + {$acc}.rp[{$k}])/1e3
        echo "zt_{$name}_{$process}_{$res}_{$tname}_kohm = $&zt_kohm"
        echo "rf_{$name}_{$process}_{$res}_{$tname}_kohm = $&rf_kohm"
        let {$acc}.zmin[{$k}] = min({$acc}.zmin[{$k}], zt_kohm)
        let {$acc}.zmax[{$k}] = max({$acc}.zmax[{$k}], zt_kohm)
        let {$acc}.rmin[{$k}] = min({$acc}.rmin[{$k}], rf_kohm)
        let {$acc}.rmax[{$k}] = max({$acc}.rmax[{$k}], rf_kohm)
        if $temp_c = 27
          let rx_kohm = {$acc}.rx[{$k}]/1e3
          let rp_kohm = {$acc}.rp[{$k}]/1e3
          let c_pf = {$acc}.cj[{$k}]*1e12
          echo "rx_{$name}_{$process}_{$res}_27c_kohm = $&rx_kohm"
          echo "rp_{$name}_{$process}_{$res}_27c_kohm = $&rp_kohm"
          echo "cj_{$name}_{$process}_{$res}_pf = $&c_pf"
        end
        let knext = $k + 1
        set k = "$&knext"
      end
      if $temp_c = 27
        let cjp_pf = {$acc}.cjp[0]*1e12
        echo "cj_pd042_psd_card_{$process}_{$res}_pf = $&cjp_pf"
      end
    end
    remcirc
  end
end

setplot $acc
set k = 0
foreach name $names
  let zt_min_kohm = zmin[{$k}]
  let zt_max_kohm = zmax[{$k}]
  let zt_ratio = zmax[{$k}]/zmin[{$k}]
  let rf_ratio = rmax[{$k}]/rmin[{$k}]
  * the 500 kOhm design scaled so that the extremes sit symmetrically in 400 to 600 kOhm
  let centre_scale = sqrt(400*600/(zmin[{$k}]*zmax[{$k}]))
  echo "zt_min_{$name}_kohm = $&zt_min_kohm"
  echo "zt_max_{$name}_kohm = $&zt_max_kohm"
  echo "zt_ratio_{$name} = $&zt_ratio"
  echo "rf_ratio_{$name} = $&rf_ratio"
  echo "centre_scale_{$name} = $&centre_scale"
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
