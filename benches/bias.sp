Pelvane bias start-up and power-down
.include cells/pelvane_bias.spice

.param pdlevel=0

* supply ramp and power-down pin
Vss VSS 0 0
Vdd VDD VSS PWL(0 0 10u {vdd} 20u {vdd})
Vpd PD VSS PWL(0 0 10u {vdd*pdlevel} 20u {vdd*pdlevel})

Xbias PD IB1 IB2 IB3 VDD VSS pelvane_bias

* IB1 into a copy of the core's stage-1 replica, follower and loop capacitor
* A diode here held the IB1 mirror's drain near 0.6 V, where the core's replica and follower
* hold it at 1.3 to 1.5 V, and so hid how little headroom the mirror has.
Vm1 IB1 load1 0
XML1 load1 G1R VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Vmf VDD drainf 0
XMF1 drainf load1 G1R VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMS1 G1R G1R VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB1 load1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* mirror diodes of M2r and M4r
Vm2 IB2 load2 0
Vm3 IB3 load3 0
XML2 load2 load2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3 load3 load3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(Vdd) i(Vm1) i(Vm2) i(Vm3) i(Vmf) v(xbias.rtop) @r.xbias.xrbm.rbody[i]
save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[gm]
save @m.xbias.xmsi.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmsw.msky130_fd_pr__pfet_01v8[id]
save v(VDD) v(IB1) @m.xbias.xmo1a.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xmo1b.msky130_fd_pr__pfet_01v8[vdsat]

* Vds and Vdsat of the beta multiplier's devices, by model
set core_nfet = ( xmn1 xmn2a xmn2b xmn2c xmn2d )
set core_lvt = ( xmc1 xmc2 )
set core_pfet = ( xmp1 xmp2 )
foreach device $core_nfet
  save @m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device $core_lvt
  save @m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach device $core_pfet
  save @m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end

* ramp from the zero state with PD low
echo "ramp, PD low"
tran 10n 20u uic
let last = length(time) - 1

* Vsd - Vdsat of the IB1 mirror at its load, the lower of its two units
* Take the node voltages before the vector ib1 below hides v(IB1).
let ib1_drain_v = v(IB1)[last]
let vsd = v(VDD)[last] - ib1_drain_v
let vdsat_a = @m.xbias.xmo1a.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_b = @m.xbias.xmo1b.msky130_fd_pr__pfet_01v8[vdsat]
let ib1_mirror_margin_mv = (vsd - max(vdsat_a[last], vdsat_b[last]))*1e3

* least |Vds| - |Vdsat| of the beta multiplier, and the device that sets it
let bias_core_margin_mv = 1e6
set bias_core_device = none
foreach device $core_nfet
  let vds = @m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = (abs(vds[last]) - abs(vdsat[last]))*1e3
  if margin < bias_core_margin_mv
    let bias_core_margin_mv = margin
    set bias_core_device = $device
  end
end
foreach device $core_lvt
  let vds = @m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = (abs(vds[last]) - abs(vdsat[last]))*1e3
  if margin < bias_core_margin_mv
    let bias_core_margin_mv = margin
    set bias_core_device = $device
  end
end
foreach device $core_pfet
  let vds = @m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = (abs(vds[last]) - abs(vdsat[last]))*1e3
  if margin < bias_core_margin_mv
    let bias_core_margin_mv = margin
    set bias_core_device = $device
  end
end

let ib1 = i(Vm1)
let ib2 = i(Vm2)
let ib3 = i(Vm3)
let idd = -i(Vdd)
let ib1_ua = ib1[last]*1e6
let ib2_ua = ib2[last]*1e6
let ib3_ua = ib3[last]*1e6
let idd_ua = idd[last]*1e6
let ifollower = i(Vmf)
let idd_own_ua = idd_ua - ib1_ua - ib2_ua - ib3_ua - ifollower[last]*1e6

* peak-to-peak of IB1 over the last 5 us
let settled = time ge 15u
let ib1_ripple_ua = (vecmax(ib1*settled) + vecmax(-ib1*settled - (1 - settled)))*1e6

* start-up kick and weak pull-up, once on
let inject = @m.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]
let pullup = @m.xbias.xmsw.msky130_fd_pr__pfet_01v8[id]
let istart_ua = (abs(inject[last]) + abs(pullup[last]))*1e6

* gm of MN1 times Rbm, with Rbm from its own voltage and current
let gm = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[gm]
let irbm = @r.xbias.xrbm.rbody[i]
let vrbm = v(xbias.rtop)
let rbm_kohm = vrbm[last]/irbm[last]*1e-3
let gm_rbm = gm[last]*rbm_kohm*1e3

* time at which IB1 reaches half its final value
let half = ib1[last]/2
meas tran ton when i(Vm1)=$&half rise=1
let t_on_us = ton*1e6

echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "idd_ua = $&idd_ua"
echo "idd_own_ua = $&idd_own_ua"
echo "ib1_ripple_ua = $&ib1_ripple_ua"
echo "ib1_drain_v = $&ib1_drain_v"
echo "ib1_mirror_margin_mv = $&ib1_mirror_margin_mv"
echo "bias_core_margin_mv = $&bias_core_margin_mv"
echo "bias core margin set by $bias_core_device"
echo "istart_ua = $&istart_ua"
echo "rbm_kohm = $&rbm_kohm"
echo "gm_rbm = $&gm_rbm"
echo "t_on_us = $&t_on_us"

* ramp again with PD tied to VDD
echo "ramp, PD high"
alterparam pdlevel=1
reset
tran 10n 20u uic
let last = length(time) - 1
let idd = -i(Vdd)
let idd_pd_ua = idd[last]*1e6
let iout_pd_max_ua = max(abs(i(Vm1)[last]), max(abs(i(Vm2)[last]), abs(i(Vm3)[last])))*1e6
echo "idd_pd_ua = $&idd_pd_ua"
echo "iout_pd_max_ua = $&iout_pd_max_ua"
.endc
.end
