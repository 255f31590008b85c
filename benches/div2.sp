* nahvel_div2 division check, toggle range, input sensitivity, power and input capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/nahvel_div2.spice
.include ../build/xschem/nahvel_c2c.spice
.include ../build/xschem/nahvel_bias.spice
.param vdd=1.8
.param fin=3.2e9 amp=0.4 cm=0.9

* SUPPLIES
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}

* TANK STAND-IN
* A sine pair through 200 Ohm each side stands in for the tank's swing and source impedance.
vtp tank_p 0 sin({cm} {amp} {fin} 0 0 0)
vtn tank_n 0 sin({cm} {amp} {fin} 0 0 180)
rtp tank_p source_p 200
rtn tank_n source_n 200
vmp source_p inp 0
vmn source_n inn 0

* BIAS
* The bias cell runs from its own supply, so that the power figures hold only the cells under test.
* Outputs that feed no cell here end in diode-connected nfet_01v8 like the receiving blocks' own.
vbias vdd_bias 0 {vdd}
ven en_source 0 {vdd}
ren en_source en_a 50
xen1 en_a 0 0 vdd_bias vdd_bias en_b sky130_fd_sc_hd__inv_2
xen2 en_b 0 0 vdd_bias vdd_bias en sky130_fd_sc_hd__inv_4
xbias vdd_bias 0 en ib_vco bias_div ib_c2c0 ibias_buf ib_cp icp_ref vmid nahvel_bias
vmb bias_div ibias_div 0
xvco_diode ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xc2c_diode ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xcp_diode ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xicp_diode icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* DIVIDER AND ITS LOAD
xdut vdd_div 0 inp inn outp outn ibias_div nahvel_div2
cw_outp outp 0 5f  $ wire estimate, 20 um
cw_outn outn 0 5f  $ wire estimate, 20 um
xload vdd_buf 0 outp outn clk ibias_buf nahvel_c2c
cw_clk clk 0 10f  $ wire estimate, 40 um

.options method=trap

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vdiv) v(vdd_div) i(vmb) i(vmp)

* DIVISION AT 3.2 GHZ
* Output periods are counted at +-0.1 V differential, so a small or glitching output
* gives a ratio other than 2. The window holds 32 input periods after 16 to settle.
let fnom = 3.2e9
let period = 1/fnom
let step = period/40
let fine = period/400
let settle = 16*period
let stop = 48*period
tran $&fine $&stop 0 $&step
let din = v(inp)-v(inn)
let dout = v(outp)-v(outn)
let last = length(time)-1
let inwin = time[1,last] ge settle
let a = din[0,last-1]
let b = din[1,last]
let edges = (a lt 0) and (b ge 0) and inwin
let count_in = mean(edges)*length(edges)
let a = dout[0,last-1]
let b = dout[1,last]
let edges = (a lt 0.1) and (b ge 0.1) and inwin
let count_up = mean(edges)*length(edges)
let edges = (a lt -0.1) and (b ge -0.1) and inwin
let count_down = mean(edges)*length(edges)
let ratio = 0
if (count_up gt 0) and (count_up eq count_down)
  let ratio = count_in/count_up
end
echo "ratio = $&ratio"

meas tran idd avg i(vdiv) from=$&settle to=$&stop
meas tran supply avg v(vdd_div) from=$&settle to=$&stop
meas tran ibias avg i(vmb) from=$&settle to=$&stop
meas tran out_high max v(outp) from=$&settle to=$&stop
meas tran out_low min v(outp) from=$&settle to=$&stop
meas tran out_mean avg v(outp) from=$&settle to=$&stop
let power_mw = -idd*supply*1e3
let out_swing_v = out_high-out_low
let out_cm_v = out_mean
echo "power_mw = $&power_mw"
echo "out_cm_v = $&out_cm_v"
echo "out_swing_v = $&out_swing_v"
let ibias_ua = ibias*1e6
echo "ibias_ua = $&ibias_ua"

* INPUT CAPACITANCE
* Fundamental of the current into inp against its voltage, over the same 32 periods.
linearize v(inp) i(vmp)
let inwin = time ge settle
let omega = 2*pi*fnom
let cosine = cos(omega*time)*inwin
let sine = sin(omega*time)*inwin
let current = (mean(i(vmp)*cosine)-j(mean(i(vmp)*sine)))/mean(inwin)
let voltage = (mean(v(inp)*cosine)-j(mean(v(inp)*sine)))/mean(inwin)
let cin_ff = imag(current/voltage)/omega*1e15
echo "cin_ff = $&cin_ff"

* TOGGLE RANGE
* The highest frequency of an unbroken run of correct divisions from 3.2 GHz up.
set top_pass = 0
set passing = 1
foreach f 3.2e9 4e9 5e9 6e9 7e9 8e9 9e9 10e9 11e9 12e9 14e9 16e9
  alterparam fin = $f
  reset
  let period = 1/$f
  let step = period/40
  let settle = 16*period
  let stop = 48*period
  tran $&step $&stop 0 $&step
  let din = v(inp)-v(inn)
  let dout = v(outp)-v(outn)
  let last = length(time)-1
  let inwin = time[1,last] ge settle
  let a = din[0,last-1]
  let b = din[1,last]
  let edges = (a lt 0) and (b ge 0) and inwin
  let count_in = mean(edges)*length(edges)
  let a = dout[0,last-1]
  let b = dout[1,last]
  let edges = (a lt 0.1) and (b ge 0.1) and inwin
  let count_up = mean(edges)*length(edges)
  let edges = (a lt -0.1) and (b ge -0.1) and inwin
  let count_down = mean(edges)*length(edges)
  if ($passing eq 1) and (count_in eq 2*count_up) and (count_up eq count_down)
    set top_pass = $f
  else
    set passing = 0
    break
  end
end
let max_toggle_ghz = $top_pass/1e9
echo "max_toggle_ghz = $&max_toggle_ghz"

* INPUT SENSITIVITY AT 3.2 GHZ
* Source amplitude per side, stepped down until the first wrong division.
alterparam fin = 3.2e9
set low_pass = 0
set passing = 1
foreach level 0.4 0.3 0.2 0.15 0.1 0.07 0.05 0.035 0.025
  alterparam amp = $level
  reset
  let period = 1/fnom
  let step = period/40
  let settle = 16*period
  let stop = 48*period
  tran $&step $&stop 0 $&step
  let din = v(inp)-v(inn)
  let dout = v(outp)-v(outn)
  let last = length(time)-1
  let inwin = time[1,last] ge settle
  let a = din[0,last-1]
  let b = din[1,last]
  let edges = (a lt 0) and (b ge 0) and inwin
  let count_in = mean(edges)*length(edges)
  let a = dout[0,last-1]
  let b = dout[1,last]
  let edges = (a lt 0.1) and (b ge 0.1) and inwin
  let count_up = mean(edges)*length(edges)
  let edges = (a lt -0.1) and (b ge -0.1) and inwin
  let count_down = mean(edges)*length(edges)
  if ($passing eq 1) and (count_in eq 2*count_up) and (count_up eq count_down) and (count_in ge 31)
    set low_pass = $level
  else
    set passing = 0
    break
  end
end
let min_amp_mv = $low_pass*1e3
echo "min_amp_mv = $&min_amp_mv"

.endc

.end
