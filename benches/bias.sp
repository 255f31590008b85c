* nahvel_bias start-up, output currents and icp_ref supply tracking
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/nahvel_bias.spice
.param vdd=1.8

* TEST RIG
* One bias cell with its enable chain and the loads of the receiving blocks. The loads are
* diode-connected nfet_01v8 (W=2 L=1), a stand-in for the ibias diodes of the other cells.
.subckt rig sup enin
rin enin ena 50
xinv1 ena 0 0 sup sup enb sky130_fd_sc_hd__inv_2
xinv2 enb 0 0 sup sup en sky130_fd_sc_hd__inv_4
vms sup dutsup 0
xdut dutsup 0 en ib_vco ib_div ib_c2c0 ib_c2c1 ib_cp icp_ref vmid nahvel_bias
vmv ib_vco dv 0
vmd ib_div dd 0
vmc0 ib_c2c0 dc0 0
vmc1 ib_c2c1 dc1 0
vmcp ib_cp dcp 0
vmi icp_ref di 0
xlv dv dv 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xld dd dd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xlc0 dc0 dc0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xlc1 dc1 dc1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xlcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xli di di 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* SUPPLIES
vsa sa 0 pwl(0 0 100u {vdd})
vsb sb 0 pwl(0 0 100u {vdd})
vfa fa 0 pwl(0 0 1u {vdd})
vfb fb 0 pwl(0 0 1u {vdd})
vre re 0 {vdd}
vhi hi 0 {1.05*vdd}

* ENABLE
* Copies sb and fb have en tied to their own ramping supply, so the core must start while vdd rises.
ven en_late 0 pwl(0 0 105u 0 105.1u {vdd} 130u {vdd} 130.1u 0)
xsa sa en_late rig
xfa fa en_late rig
xsb sb sb rig
xfb fb fb rig
xre re re rig
xhi hi hi rig

.options method=trap
.tran 20n 140u

.control
set num_threads=1
run

* The window indices assume linearize keeps the 20 ns step of .tran.
linearize
let on_first = 128u / 20n
let on_last = 130u / 20n
let off_first = 139u / 20n
let off_last = 140u / 20n

* SETTLED VALUES
foreach copy xsa xsb xfa xfb xre xhi
  let {$copy}_vco = mean(i(v.{$copy}.vmv)[on_first,on_last])
  let {$copy}_div = mean(i(v.{$copy}.vmd)[on_first,on_last])
  let {$copy}_c2c0 = mean(i(v.{$copy}.vmc0)[on_first,on_last])
  let {$copy}_c2c1 = mean(i(v.{$copy}.vmc1)[on_first,on_last])
  let {$copy}_cp = mean(i(v.{$copy}.vmcp)[on_first,on_last])
  let {$copy}_icp = mean(i(v.{$copy}.vmi)[on_first,on_last])
  let {$copy}_vmid = mean(v({$copy}.vmid)[on_first,on_last])
end
let vdd_level = mean(v(re)[on_first,on_last])
let supply_on = mean(i(v.xsa.vms)[on_first,on_last])
let supply_off = mean(i(v.xsa.vms)[off_first,off_last])
let off_vco = mean(i(v.xsa.vmv)[off_first,off_last])
let off_div = mean(i(v.xsa.vmd)[off_first,off_last])
let off_c2c0 = mean(i(v.xsa.vmc0)[off_first,off_last])
let off_c2c1 = mean(i(v.xsa.vmc1)[off_first,off_last])
let off_cp = mean(i(v.xsa.vmcp)[off_first,off_last])
let off_icp = mean(i(v.xsa.vmi)[off_first,off_last])
let vmid_off = mean(v(xsa.vmid)[off_first,off_last])

* START-UP AGAINST THE STEADY COPY
* A copy passes when all seven outputs end within 10% of the copy that sat at vdd from the start.
* Both flags drop if that copy is itself dead, since 0/0 would otherwise pass.
let slow_ok = 1
let fast_ok = 1
if xre_vco < 10u or xre_icp < 2u or xre_vmid < 0.3
  let slow_ok = 0
  let fast_ok = 0
end
foreach out vco div c2c0 c2c1 cp icp vmid
  let reference = xre_{$out}
  foreach copy xsa xsb
    let ratio = {$copy}_{$out} / reference
    if abs(ratio - 1) > 0.1
      let slow_ok = 0
    end
  end
  foreach copy xfa xfb
    let ratio = {$copy}_{$out} / reference
    if abs(ratio - 1) > 0.1
      let fast_ok = 0
    end
  end
end

* FIGURES
let ib_vco_ua = 1e6 * xsa_vco
let ib_div_ua = 1e6 * xsa_div
let ib_c2c0_ua = 1e6 * xsa_c2c0
let ib_c2c1_ua = 1e6 * xsa_c2c1
let ib_cp_ua = 1e6 * xsa_cp
let icp_ref_ua = 1e6 * xsa_icp
let vmid_v = xsa_vmid
let vmid_ratio = xsa_vmid / vdd_level
let power_mw = 1e3 * vdd_level * supply_on
let off_ua = 1e6 * (off_vco + off_div + off_c2c0 + off_c2c1 + off_cp + off_icp)
let supply_off_ua = 1e6 * supply_off
let icp_ratio = xhi_icp / xre_icp
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_c2c0_ua = $&ib_c2c0_ua"
echo "ib_c2c1_ua = $&ib_c2c1_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "icp_ref_ua = $&icp_ref_ua"
echo "vmid_v = $&vmid_v"
echo "vmid_ratio = $&vmid_ratio"
echo "power_mw = $&power_mw"
echo "startup_ok = $&slow_ok"
echo "startup_fast_ok = $&fast_ok"
echo "icp_ratio = $&icp_ratio"
echo "off_ua = $&off_ua"
echo "supply_off_ua = $&supply_off_ua"
echo "vmid_off_v = $&vmid_off"
.endc
.end
