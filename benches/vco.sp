Nahvel oscillator: bank range, band overlap, tuning gain and supply pushing

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/nahvel_vco.spice
.include build/xschem/nahvel_coil.spice
.include build/xschem/nahvel_div2.spice
.include build/xschem/nahvel_c2c.spice
.include build/xschem/nahvel_bias.spice

.param code=0 vt=0.9 dvdd=0
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}

* SUPPLY
vsup vdd 0 {vdd+dvdd}
vcore vdd vdd_core 0

* BAND BITS AND ENABLE
vbit0 bit0 0 {c0*(vdd+dvdd)}
vbit1 bit1 0 {c1*(vdd+dvdd)}
vbit2 bit2 0 {c2*(vdd+dvdd)}
vbit3 bit3 0 {c3*(vdd+dvdd)}
ven enable 0 {vdd+dvdd}
xbuf0 bit0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_1
xbuf1 bit1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_1
xbuf2 bit2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_1
xbuf3 bit3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_1
xbufen enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* TUNING VOLTAGE
vtsrc vtsrc 0 {vt}
xrtune vtsrc vtune 0 sky130_fd_pr__res_high_po W=0.35 L=5 mult=1 m=1

* BIAS
xbias vdd 0 en ib_vco ib_div ib_c2c0 ib_c2c1 ib_cp icp_ref vmid nahvel_bias

* OSCILLATOR AND COIL
xvco vdd_core 0 tankp tankn vtune b0 b1 b2 b3 ib_vco en nahvel_vco
xcoil 0 tankp tankn nahvel_coil

* LOADS
* The divider outputs and the clock buffer output carry capacitor stand-ins for their own
* loads (the second buffer input, and the clkinv_16 input plus 100 fF of wire).
xdiv vdd 0 tankp tankn divp divn ib_div nahvel_div2
xbuf vdd 0 tankp tankn clkout ib_c2c0 nahvel_c2c
cdivp divp 0 20f
cdivn divn 0 20f
cclk clkout 0 130f

.ic v(tankp)=1.17 v(tankn)=1.13
.options method=trap

.control
set num_threads=1

* RESULT VECTORS
setplot const
let flo = vector(16)*0
let fhi = vector(16)*0
let fm = vector(16)*0
let fp = vector(16)*0
let fsupp = vector(16)*0
let fsupm = vector(16)*0
let pwr = vector(16)*0
let amp = vector(16)*0
let tcm = vector(16)*0
let failed = 0

foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$cc
  foreach run 0 1 2 3 4 5
    if $run = 0
      alterparam vt=0.45
      alterparam dvdd=0
    end
    if $run = 1
      alterparam vt=1.25
    end
    if $run = 2
      alterparam vt=0.85
    end
    if $run = 3
      alterparam vt=0.95
    end
    if $run = 4
      alterparam vt=0.9
      alterparam dvdd=0.05
    end
    if $run = 5
      alterparam dvdd=-0.05
    end
    reset
    tran 6p 5n 0 6p

* A failed measure keeps the value set here, and a run without a full swing is discarded
* so that crossings of numerical noise never pass as a frequency.
    let ta = -1
    let tb = -1
    let swing = 0
    meas tran ta when v(tankp)=v(tankn) rise=1 from=2.2n
    meas tran tb when v(tankp)=v(tankn) rise=7 from=2.2n
    let vdiff = v(tankp)-v(tankn)
    meas tran swing pp vdiff from=2.2n to=5n
    let pcore = i(vcore)*v(vdd)
    meas tran pavg avg pcore from=2.2n to=5n
    meas tran vcm avg v(tankp) from=2.2n to=5n
    let f = -1
    if ta > 0 & tb > ta & swing > 0.2
      let f = 6/(tb-ta)/1e6
    else
      let const.failed = const.failed + 1
    end
    if $run = 0
      let const.flo[$cc] = f
    end
    if $run = 1
      let const.fhi[$cc] = f
    end
    if $run = 2
      let const.fm[$cc] = f
      let const.pwr[$cc] = pavg*1e3
      let const.amp[$cc] = swing/2
      let const.tcm[$cc] = vcm
    end
    if $run = 3
      let const.fp[$cc] = f
    end
    if $run = 4
      let const.fsupp[$cc] = f
    end
    if $run = 5
      let const.fsupm[$cc] = f
    end
    destroy all
  end
end

* FIGURES
setplot const
echo "failed_runs = $&failed"
if failed = 0
  let kvco = (fp-fm)/0.1
  let push = (fsupp-fsupm)/0.1
  let fmid = (fp+fm)/2
  foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let lo = flo[$cc]
    let hi = fhi[$cc]
    let k = kvco[$cc]
    let p = push[$cc]
    echo "f_c{$cc}_lo_mhz = $&lo"
    echo "f_c{$cc}_hi_mhz = $&hi"
    echo "kvco_c{$cc}_mhz_per_v = $&k"
    echo "pushing_c{$cc}_mhz_per_v = $&p"
  end

  let step = vector(15)
  let overlap = vector(15)
  foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let next = $cc + 1
    let step[$cc] = fmid[$cc] - fmid[next]
    let narrow = fhi[$cc] - flo[$cc]
    if fhi[next] - flo[next] < narrow
      let narrow = fhi[next] - flo[next]
    end
    let overlap[$cc] = 100*(fhi[next] - flo[$cc])/narrow
  end

  let preset = 0
  let best = abs(fmid[0] - 3200)
  foreach cc 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if abs(fmid[$cc] - 3200) < best
      let best = abs(fmid[$cc] - 3200)
      let preset = $cc
    end
  end
  let pw = pwr[preset]
  let ad = amp[preset]
  let cm = tcm[preset]
  let fpre = fmid[preset]

  let fmin = vecmin(flo)
  let fmax = vecmax(fhi)
  let ovl = vecmin(overlap)
  let kmin = vecmin(kvco)
  let kmax = vecmax(kvco)
  let pmax = vecmax(abs(push))
  let smin = vecmin(step)
  let smax = vecmax(step)
  echo "f_bank_min_mhz = $&fmin"
  echo "f_bank_max_mhz = $&fmax"
  echo "overlap_min_pct = $&ovl"
  echo "kvco_min_mhz_per_v = $&kmin"
  echo "kvco_max_mhz_per_v = $&kmax"
  echo "pushing_max_mhz_per_v = $&pmax"
  echo "band_step_min_mhz = $&smin"
  echo "band_step_max_mhz = $&smax"
  echo "preset_code = $&preset"
  echo "f_preset_vmid_mhz = $&fpre"
  echo "power_mw = $&pw"
  echo "amplitude_diff_v = $&ad"
  echo "tank_cm_v = $&cm"
end
.endc

.end
