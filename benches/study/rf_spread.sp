* rf_spread: tia_fb's R_f and |Z_t| at 50 kHz over process, res/cap corner and -40/27/125 C
* Run in this folder with PDK_ROOT set: OMP_NUM_THREADS=1 ngspice -b rf_spread.sp
* ngspice 45 holds res_xhigh_po flat in temperature, so R_f(T) takes the body tc1/tc2 of .model
* resbody and the head tc1/tc2 of .model reshead (models_resistors.spice), both about 25 C. |Z_t| is
* that of an ideal op-amp, 1/|1/R_f(T) + j w C_f|.

.control
* circbyline writes in lower case, so the kit's files are named from its own folder.
cd $PDK_ROOT/sky130A/libs.tech/combined
let w = 2*pi*50e3
let zt_min_kohm = 1e9
let zt_max_kohm = 0
let rf_min_kohm = 1e9
let rf_max_kohm = 0

foreach process tt ss ff sf fs
  foreach res low nom high
    circbyline * tia_fb at $process, res and cap $res
    circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
    set fet_file = continuous/parameters_fet_{$process}.spice
    set res_file = continuous/parameters_res_{$res}.spice
    set cap_file = continuous/parameters_cap_{$res}.spice
    circbyline .include $fet_file
    circbyline .include $res_file
    circbyline .include $cap_file
    circbyline .include continuous/models_global.spice
    circbyline .include continuous/models_diodes.spice
    circbyline .include continuous/models_resistors.spice
    circbyline .include continuous/models_capacitors.spice
    circbyline .include rescap/sky130_fd_pr__model__res.model.spice
    * tia_fb as cells/tia_fb.spice, 50 mV either side of 0.9 V
    circbyline va a 0 dc 0.95 ac 1
    circbyline vb b 0 dc 0.85
    circbyline xr0 a r1 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
    circbyline xr1 r1 r2 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
    circbyline xr2 r2 r3 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
    circbyline xr3 r3 r4 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
    circbyline xr4 r4 r5 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
    circbyline xr5 r5 r6 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
    circbyline xr6 r6 r7 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
    circbyline xr7 r7 b 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
    circbyline xc0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    circbyline xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    circbyline xc2 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    circbyline xc3 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    * sheet, one head and the card's tc1
    circbyline brs rs 0 v = sw_sky130_fd_pr__res_xhigh_po_rs
    circbyline bhead head 0 v = 188.2/(0.69-0.056+2*sw_polycd+1.41)*sw_poly_head_res
    circbyline .temp 27
    circbyline .end

    op
    let rsim = 0.1/i(vb)
    let rs = v(rs)
    let heads = 16*v(head)
    let tc1 = -1.47e-3 - 5e-7*rs
    let body = rsim - heads
    set rsim_ohm = $&rsim
    set body_ohm = $&body
    set heads_ohm = $&heads
    set tc1_per_k = $&tc1

    * C_f from the through current at 50 kHz, b at AC ground
    ac lin 1 50e3 50e3
    let cf = imag(i(vb))/w
    set cf_f = $&cf

    foreach temp_c -40 27 125
      let dt = $temp_c - 25
      let rf = $body_ohm*(1 + $tc1_per_k*dt + 2.7e-6*dt*dt) + $heads_ohm*(1 - 4.3e-4*dt - 1.3e-5*dt*dt)
      let zt = 1/sqrt(1/(rf*rf) + w*w*$cf_f*$cf_f)
      let rf_kohm = rf/1e3
      let zt_kohm = zt/1e3
      if $temp_c < 0
        set tname = m40c
      else
        set tname = "{$temp_c}c"
      end
      echo "rf_{$process}_{$res}_{$tname}_kohm = $&rf_kohm"
      echo "zt_{$process}_{$res}_{$tname}_kohm = $&zt_kohm"
      let rf_min_kohm = min(rf_min_kohm, rf_kohm)
      let rf_max_kohm = max(rf_max_kohm, rf_kohm)
      let zt_min_kohm = min(zt_min_kohm, zt_kohm)
      let zt_max_kohm = max(zt_max_kohm, zt_kohm)
      set z_$tname = $&zt_kohm
      set r_$tname = $&rf_kohm
    end
    let cf_pf = $cf_f*1e12
    let rsim_kohm = $rsim_ohm/1e3
    echo "rf_sim_{$process}_{$res}_kohm = $&rsim_kohm"
    echo "cf_{$process}_{$res}_pf = $&cf_pf"
    echo "tc1_{$process}_{$res}_per_k = $tc1_per_k"
    * temperature alone at this corner, and the 27 C window a trim must hit
    let rf_temp_ratio = $r_m40c/$r_125c
    let zt_temp_ratio = $z_m40c/$z_125c
    let window_pct = 100*(1.5/zt_temp_ratio - 1)
    echo "rf_temp_ratio_{$process}_$res = $&rf_temp_ratio"
    echo "zt_temp_ratio_{$process}_$res = $&zt_temp_ratio"
    echo "trim_window_{$process}_{$res}_pct = $&window_pct"
    remcirc
  end
end

let rf_ratio = rf_max_kohm/rf_min_kohm
let zt_ratio = zt_max_kohm/zt_min_kohm
echo "rf_min_kohm = $&rf_min_kohm"
echo "rf_max_kohm = $&rf_max_kohm"
echo "rf_ratio = $&rf_ratio"
echo "zt_min_kohm = $&zt_min_kohm"
echo "zt_max_kohm = $&zt_max_kohm"
echo "zt_ratio = $&zt_ratio"
.endc
.end
