* resistor_tc: whether ngspice 45 applies the temperature coefficients of the kit's resistors
* Run in this folder with PDK_ROOT set: OMP_NUM_THREADS=1 ngspice -b resistor_tc.sp
* Each resistor takes 1 uA into one end with the other end at 0.9 V, and reads as a node voltage. The
* diffusion and n-well resistors are their .model cards alone (rndiff, rpdiff, rnwell), as the lines
* r0 of res_generic_nd and res_generic_pd use them. Their junction cards carry rs = 9e-10 Ohm per unit
* area, and on a high-impedance node ngspice 45 then stops on a singular matrix.
* res_iso_pw cannot be sized as the combined library writes it, because its l and w are .param lines
* inside the subckt (l = -1), so its r= line is copied here with l and w on the .subckt line and
* without its junctions. tc1 and tc2 are fitted about 27 C from the runs at -40, 27 and 125 C.

.control
* circbyline writes in lower case, so the kit's files are named from its own folder.
cd $PDK_ROOT/sky130A/libs.tech/combined
set names = ( xhigh nd pd nw pw )

foreach res low nom high
  set res_file = continuous/parameters_res_{$res}.spice
  circbyline * resistors at tt, res $res
  circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
  circbyline .include continuous/parameters_fet_tt.spice
  circbyline .include $res_file
  circbyline .include continuous/parameters_cap_nom.spice
  circbyline .include continuous/models_global.spice
  circbyline .include continuous/models_diodes.spice
  circbyline .include continuous/models_resistors.spice
  circbyline .include continuous/models_capacitors.spice
  circbyline .include rescap/sky130_fd_pr__model__res.model.spice
  circbyline .subckt iso_pw_copy r0 r1 b l=26.5 w=2.65
  circbyline .param dl=0.52 av=0.0133 bv=0.0302 tref=30.0 vvt=3.531e-3 ut=7.238e-6
  circbyline r1 r0 r1 r = {sw_pw_rs*sw_pw_rs_mc*((l+dl)/w)*(1-av*(max(v(r0),v(r1))-min(v(r0),v(r1))))*(1+bv*(v(b)-min(v(r0),v(r1))))*(1+vvt*(temper-tref)+ut*(temper-tref)*(temper-tref))}
  circbyline .ends
  circbyline vhi hi 0 1.8
  circbyline vb b 0 0.9
  circbyline i0 0 a0 1u
  circbyline x0 a0 b 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline i1 0 a1 1u
  circbyline r1 a1 b rndiff w=0.42 l=100
  circbyline i2 0 a2 1u
  circbyline r2 a2 b rpdiff w=0.42 l=100
  circbyline i3 0 a3 1u
  circbyline r3 a3 b rnwell w=2 l=50
  circbyline i4 0 a4 1u
  circbyline x4 a4 b hi iso_pw_copy w=2.65 l=26.5
  * sheets
  circbyline bs0 s0 0 v = sw_sky130_fd_pr__res_xhigh_po_rs
  circbyline bs1 s1 0 v = sw_rdn
  circbyline bs2 s2 0 v = sw_rdp
  circbyline bs3 s3 0 v = sw_rnw
  circbyline bs4 s4 0 v = sw_pw_rs
  circbyline .end

  setplot new
  set acc = $curplot
  let r = vector(15)
  foreach temp_c -40 27 125
    option temp = $temp_c
    op
    if $temp_c < 0
      set j = 0
    end
    if $temp_c = 27
      set j = 5
    end
    if $temp_c > 30
      set j = 10
    end
    foreach k 0 1 2 3 4
      let r_k = (v(a{$k}) - 0.9)/1e-6
      let index = $j + $k
      let {$acc}.r[index] = r_k
    end
    if $temp_c = 27
      set k = 0
      foreach name $names
        let sheet = v(s{$k})
        echo "sheet_{$name}_{$res}_ohm_sq = $&sheet"
        let knext = $k + 1
        set k = "$&knext"
      end
    end
  end
  setplot $acc
  set k = 0
  foreach name $names
    let rm = r[$k]
    let r0 = r[$k + 5]
    let rh = r[$k + 10]
    let d1 = -67
    let d2 = 98
    let q1 = rm/r0 - 1
    let q2 = rh/r0 - 1
    let tc2 = (q2/d2 - q1/d1)/(d2 - d1)
    let tc1 = q1/d1 - tc2*d1
    let r27_kohm = r0/1e3
    let ratio = rm/rh
    echo "r_{$name}_{$res}_27c_kohm = $&r27_kohm"
    echo "r_{$name}_{$res}_m40c_over_125c = $&ratio"
    echo "tc1_{$name}_{$res}_per_k = $&tc1"
    echo "tc2_{$name}_{$res}_per_k2 = $&tc2"
    let knext = $k + 1
    set k = "$&knext"
  end
  remcirc
end
.endc
.end
