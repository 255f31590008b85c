nahvel_cp pump currents, buffer offset, preset settling and power
.include ../build/xschem/nahvel_cp.spice
.include ../build/xschem/nahvel_lpf.spice

.csparam vdd_now={vdd}
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vcp vddcp 0 {vdd}

* BIAS BLOCK STAND-IN
* Ideal sources stand in for nahvel_bias here only, at its nominal outputs.
iicp vdd icp_in 8u
iibias vdd ibias 50u
xmidt vdd vmid 0 sky130_fd_pr__res_high_po W=0.35 L=180
xmidb vmid 0 0 sky130_fd_pr__res_high_po W=0.35 L=180

* STATIC CONTROLS
ven sen 0 dc {vdd}
vtrim0 st0 0 dc {vdd}
vtrim1 st1 0 dc 0
vtrim2 st2 0 dc {vdd}
vtrim3 st3 0 dc 0
ren sen ien 50
rtrim0 st0 it0 50
rtrim1 st1 it1 50
rtrim2 st2 it2 50
rtrim3 st3 it3 50
xen ien 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xt0 it0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xt1 it1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xt2 it2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xt3 it3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2

* PRESET AND STEERING INPUTS
vpre spre 0 dc 0 pwl(0 0 1 0)
rpre spre ipre 50
xpre1 ipre 0 0 vdd vdd npre sky130_fd_sc_hd__inv_2
xpre2 npre 0 0 vdd vdd preset sky130_fd_sc_hd__inv_4

vup sup 0 dc 0 pwl(0 0 1 0)
vupb supb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vdn sdn 0 dc 0 pwl(0 0 1 0)
vdnb sdnb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rup sup iup 50
rupb supb iupb 50
rdn sdn idn 50
rdnb sdnb idnb 50
xup1 iup 0 0 vdd vdd nup sky130_fd_sc_hd__inv_2
xup2 nup 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xupb1 iupb 0 0 vdd vdd nupb sky130_fd_sc_hd__inv_2
xupb2 nupb 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xdn1 idn 0 0 vdd vdd ndn sky130_fd_sc_hd__inv_2
xdn2 ndn 0 0 vdd vdd dn sky130_fd_sc_hd__inv_4
xdnb1 idnb 0 0 vdd vdd ndnb sky130_fd_sc_hd__inv_2
xdnb2 ndnb 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4

* PUMP AND LOOP FILTER
xcp vddcp 0 up upb dn dnb vctrl icp_in ibias trim0 trim1 trim2 trim3 en preset vmid nahvel_cp
xlpf 0 vctrl vtune nahvel_lpf

* VARACTOR STAND-IN
* Stands in for the oscillator varactors on vtune (about 0.2 pF), gates at the tank common mode.
vtank tank 0 {vdd/2}
xvar vtune tank vtune 0 sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1

* VCTRL HOLD
* The switch holds vctrl for the current measurements and opens for the preset run.
vhold hold 0 dc 0.85
rhold hold hsw 10
shold hsw vctrl hctl 0 hold_switch
vhctl hctl 0 dc 1 pwl(0 1 1 1)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1

* CURRENTS AND OFFSET AT TRIM 5
alter @vup[dc] = vdd_now
alter @vupb[dc] = 0
dc vhold 0.45 1.25 0.4
set up5 = $curplot
alter @vup[dc] = 0
alter @vupb[dc] = vdd_now
alter @vdn[dc] = vdd_now
alter @vdnb[dc] = 0
dc vhold 0.45 1.25 0.4
set dn5 = $curplot
alter @vdn[dc] = 0
alter @vdnb[dc] = vdd_now
dc vhold 0.45 1.25 0.4
set rest = $curplot

let iup = {$up5}.vhold#branch
let idn = -{$dn5}.vhold#branch
let offset = v(xcp.idle) - v(vctrl)
let mismatch = 200 * abs(iup - idn) / (iup + idn)
let k = 0
while k < 3
  let tag = 45 + 40 * k
  let iup_ua = iup[k] * 1e6
  let idn_ua = idn[k] * 1e6
  echo "i_up_ua_$&tag = $&iup_ua"
  echo "i_dn_ua_$&tag = $&idn_ua"
  let k = k + 1
end
let mismatch_max = maximum(mismatch)
let offset_mv = 1000 * maximum(abs(offset))
let power_mw = -1000 * vdd_now * vcp#branch[1]
echo "updn_mismatch_max_pct = $&mismatch_max"
echo "buffer_offset_mv = $&offset_mv"
echo "power_mw = $&power_mw"

* TRIM ENDS
alter @vtrim0[dc] = 0
alter @vtrim2[dc] = 0
alter @vhold[dc] = 0.85
alter @vup[dc] = vdd_now
alter @vupb[dc] = 0
op
let i_up_ua_trim0 = vhold#branch * 1e6
echo "i_up_ua_trim0 = $&i_up_ua_trim0"
alter @vtrim0[dc] = vdd_now
alter @vtrim1[dc] = vdd_now
alter @vtrim2[dc] = vdd_now
alter @vtrim3[dc] = vdd_now
dc vhold 0.45 1.25 0.4
set up15 = $curplot
alter @vup[dc] = 0
alter @vupb[dc] = vdd_now
alter @vdn[dc] = vdd_now
alter @vdnb[dc] = 0
dc vhold 0.45 1.25 0.4
let iup15 = {$up15}.vhold#branch
let idn15 = -vhold#branch
let i_up_ua_trim15 = iup15[1] * 1e6
let mismatch15 = maximum(200 * abs(iup15 - idn15) / (iup15 + idn15))
echo "i_up_ua_trim15 = $&i_up_ua_trim15"
echo "updn_mismatch_trim15_max_pct = $&mismatch15"

* DISABLED
alter @vtrim1[dc] = 0
alter @vtrim3[dc] = 0
alter @vdn[dc] = 0
alter @vdnb[dc] = vdd_now
alter @ven[dc] = 0
op
let i_off_na = 1e9 * abs(vhold#branch)
echo "i_off_na = $&i_off_na"
alter @ven[dc] = vdd_now

* IDLE NODE THROUGH 0.3 NS PULSES, UP ALONE THEN DN ALONE
alter @vup[pwl] = [ 0 0 5n 0 5.05n $&vdd_now 5.35n $&vdd_now 5.4n 0 ]
alter @vupb[pwl] = [ 0 $&vdd_now 5n $&vdd_now 5.05n 0 5.35n 0 5.4n $&vdd_now ]
alter @vdn[pwl] = [ 0 0 20n 0 20.05n $&vdd_now 20.35n $&vdd_now 20.4n 0 ]
alter @vdnb[pwl] = [ 0 $&vdd_now 20n $&vdd_now 20.05n 0 20.35n 0 20.4n $&vdd_now ]
tran 5p 35n
* Excursions are taken from the resting offset at 0.85 V, so a buffer offset is not counted twice.
let idle_error = v(xcp.idle) - v(vctrl) - {$rest}.offset[1]
let idle_dip_mv = 1000 * minimum(idle_error)
let idle_peak_mv = 1000 * maximum(idle_error)
let idle_out = abs(idle_error) gt 5m
let up_return = maximum(time * idle_out * (time lt 20n)) - 5.4n
let dn_return = maximum(time * idle_out) - 20.4n
let idle_return_ns = 1e9 * up_return
if dn_return > up_return
  let idle_return_ns = 1e9 * dn_return
end
if idle_return_ns < 0
  let idle_return_ns = 0
end
echo "idle_dip_mv = $&idle_dip_mv"
echo "idle_peak_mv = $&idle_peak_mv"
if maximum(time * idle_out) < 32n
  echo "idle_return_ns = $&idle_return_ns"
end

* PRESET FROM 0.2 V
alter @vup[pwl] = [ 0 0 1 0 ]
alter @vupb[pwl] = [ 0 $&vdd_now 1 $&vdd_now ]
alter @vdn[pwl] = [ 0 0 1 0 ]
alter @vdnb[pwl] = [ 0 $&vdd_now 1 $&vdd_now ]
alter @vhold[dc] = 0.2
alter @vhctl[pwl] = [ 0 1 20n 1 20.1n 0 ]
alter @vpre[pwl] = [ 0 0 20n 0 20.1n $&vdd_now ]
* A 1 ns step: vctrl settles over some 120 ns, read to the last step outside 5 mV. At 0.1 ns
* this run was two thirds of the bench's time, and the settling read 121.7 against 120.9 ns (tt).
tran 1n 1.2u
let preset_out = time * (abs(v(vctrl) - v(vmid)) gt 5m)
let preset_settle_ns = 1e9 * (maximum(preset_out) - 20n)
if maximum(preset_out) < 1.1u
  echo "preset_settle_ns = $&preset_settle_ns"
end
.endc
.end
