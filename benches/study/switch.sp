* switch: on-resistance, off leakage and noise of a trim switch for tia_fb's segments, near 0.9 V
* Run in this folder with PDK_ROOT set: OMP_NUM_THREADS=1 ngspice -b switch.sp
* Four switches are compared, with the nfet's gate at V_DD and body at 0 V and the pfet's gate at 0 V
* and body at V_DD. Drain and source areas are 0.29 um deep, as a single finger is drawn.
*   nfet      nfet_01v8 W 1 L 0.15
*   tg        nfet_01v8 W 1 L 0.15 and pfet_01v8 W 2 L 0.15
*   tg_lvt    nfet_01v8_lvt W 1 L 0.15 and pfet_01v8_lvt W 2 L 0.35
*   tg_lvt10  nfet_01v8_lvt W 10 L 0.15 and pfet_01v8_lvt W 20 L 0.35
* The noise run puts tg_lvt10 into an ideal-op-amp TIA with tia_fb: one switch on across the segment
* at out and one off across the segment at in. ngspice 45 gives res_xhigh_po's body no noise but its
* heads are plain resistors, so a copy without switches is run too and the switches' part is the
* quadrature difference.

.control
* circbyline writes in lower case, so the kit's files are named from its own folder.
cd $PDK_ROOT/sky130A/libs.tech/combined
let kb = 1.380649e-23

foreach process tt ss ff
  circbyline * trim switches at $process
  set lib_line = ".lib sky130.lib.spice {$process}"
  circbyline $lib_line
  circbyline .param vdd=1.8 gate_n=1.8 gate_p=0 vnode=0.9
  circbyline vdd vdd 0 {vdd}
  circbyline vgn gn 0 {gate_n}
  circbyline vgp gp 0 {gate_p}
  * each switch with 10 mV across
  circbyline vna na 0 {vnode+0.005}
  circbyline vnb nb 0 {vnode-0.005}
  circbyline xn na gn nb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
  circbyline vta ta 0 {vnode+0.005}
  circbyline vtb tb 0 {vnode-0.005}
  circbyline xtn ta gn tb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
  circbyline xtp ta gp tb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
  circbyline vla la 0 {vnode+0.005}
  circbyline vlb lb 0 {vnode-0.005}
  circbyline xln la gn lb 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
  circbyline xlp la gp lb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
  circbyline vwa wa 0 {vnode+0.005}
  circbyline vwb wb 0 {vnode-0.005}
  circbyline xwn wa gn wb 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
  circbyline xwp wa gp wb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
  * ideal-op-amp TIA with tia_fb, tg_lvt10 on across r7-out and off across in-r1
  circbyline vvb vb 0 0.9
  circbyline iin 0 in dc 0 ac 1
  circbyline cs in 0 5p
  circbyline eop out 0 vb in 1e6
  circbyline xr0 in r1 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xr1 r1 r2 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xr2 r2 r3 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xr3 r3 r4 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xr4 r4 r5 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xr5 r5 r6 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xr6 r6 r7 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xr7 r7 out 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xc0 in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline xc1 in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline xc2 in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline xc3 in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline xson r7 gn out 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
  circbyline xsop r7 gp out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
  circbyline xsfn in 0 r1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
  circbyline xsfp in vdd r1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
  * the same TIA without switches
  circbyline iin2 0 in2 dc 0 ac 1
  circbyline cs2 in2 0 5p
  circbyline eop2 out2 0 vb in2 1e6
  circbyline xq0 in2 q1 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xq1 q1 q2 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xq2 q2 q3 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xq3 q3 q4 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xq4 q4 q5 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xq5 q5 q6 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xq6 q6 q7 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xq7 q7 out2 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.815
  circbyline xd0 in2 out2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline xd1 in2 out2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline xd2 in2 out2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline xd3 in2 out2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline .end

  * on-resistance at each supply and temperature
  foreach temp_c -40 27 125
    if $temp_c < 0
      set tname = m40c
    else
      set tname = "{$temp_c}c"
    end
    foreach vdd_v 1.62 1.8 1.98
      alterparam vdd = $vdd_v
      alterparam gate_n = $vdd_v
      alterparam gate_p = 0
      alterparam vnode = 0.9
      reset
      option temp = $temp_c
      op
      let rn = 0.01/(-i(vna))
      let rt = 0.01/(-i(vta))
      let rl = 0.01/(-i(vla))
      let rw = 0.01/(-i(vwa))
      set vname = "{$vdd_v}v"
      echo "ron_nfet_{$process}_{$tname}_{$vname}_ohm = $&rn"
      echo "ron_tg_{$process}_{$tname}_{$vname}_ohm = $&rt"
      echo "ron_tg_lvt_{$process}_{$tname}_{$vname}_ohm = $&rl"
      echo "ron_tg_lvt10_{$process}_{$tname}_{$vname}_ohm = $&rw"
    end
  end

  * on-resistance over the node voltage, 1.62 V, 125 C
  foreach vnode_v 0.6 0.9 1.2
    alterparam vdd = 1.62
    alterparam gate_n = 1.62
    alterparam gate_p = 0
    alterparam vnode = $vnode_v
    reset
    option temp = 125
    op
    let rn = 0.01/(-i(vna))
    let rt = 0.01/(-i(vta))
    let rl = 0.01/(-i(vla))
    set vname = "{$vnode_v}v"
    echo "ron_nfet_{$process}_125c_1.62v_node_{$vname}_ohm = $&rn"
    echo "ron_tg_{$process}_125c_1.62v_node_{$vname}_ohm = $&rt"
    echo "ron_tg_lvt_{$process}_125c_1.62v_node_{$vname}_ohm = $&rl"
  end

  * Off leakage with both ends at 0.9 V, so the current is what leaves the node for the body or the
  * supplies. ngspice puts gmin (1e-12 S) across each junction, 0.9 pA at 0.9 V, so each figure is also
  * run with gmin at 1e-16 S.
  foreach temp_c 27 125
    set tname = "{$temp_c}c"
    foreach gmin_s 1e-12 1e-16
      alterparam vdd = 1.98
      alterparam gate_n = 0
      alterparam gate_p = 1.98
      alterparam vnode = 0.9
      reset
      option temp = $temp_c
      option gmin = $gmin_s
      op
      * out of the node is positive
      let ln = -(i(vna) + i(vnb))*1e12
      let lt = -(i(vta) + i(vtb))*1e12
      let ll = -(i(vla) + i(vlb))*1e12
      let lw = -(i(vwa) + i(vwb))*1e12
      if $gmin_s < 1e-13
        set gname = low_gmin
      else
        set gname = gmin
      end
      echo "leak_nfet_{$process}_{$tname}_{$gname}_pa = $&ln"
      echo "leak_tg_{$process}_{$tname}_{$gname}_pa = $&lt"
      echo "leak_tg_lvt_{$process}_{$tname}_{$gname}_pa = $&ll"
      echo "leak_tg_lvt10_{$process}_{$tname}_{$gname}_pa = $&lw"
    end
  end

  * switch noise at in, 50 kHz, V_DD 1.62 V
  foreach temp_c 27 125
    set tname = "{$temp_c}c"
    alterparam vdd = 1.62
    alterparam gate_n = 1.62
    alterparam gate_p = 0
    alterparam vnode = 0.9
    reset
    option temp = $temp_c
    noise v(out) iin dec 1 50e3 50e3
    let in_with = inoise_spectrum
    set in_with_a = $&in_with
    noise v(out2) iin2 dec 1 50e3 50e3
    let in_without = inoise_spectrum
    let in_with_fa = $in_with_a*1e15
    let in_without_fa = in_without*1e15
    let in_switches_fa = sqrt($in_with_a^2 - in_without^2)*1e15
    echo "in_with_switches_{$process}_{$tname}_fa = $&in_with_fa"
    echo "in_heads_only_{$process}_{$tname}_fa = $&in_without_fa"
    echo "in_switches_{$process}_{$tname}_fa = $&in_switches_fa"
  end
  remcirc
end
.endc
.end
