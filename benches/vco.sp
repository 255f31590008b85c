Nahvel oscillator: bank range, band overlap, tuning gain at lock and supply pushing

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/nahvel_vco.spice
.include build/xschem/nahvel_coil.spice
.include build/xschem/nahvel_lpf.spice
.include build/xschem/nahvel_div2.spice
.include build/xschem/nahvel_c2c.spice
.include build/xschem/nahvel_bias.spice

.param code=0 vt=0.85 dvdd=0 cm=1.2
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
* The source sits on the filter's vctrl port, so R3 and C3 set vtune as in the IP.
vctrl vctrl 0 {vt}
xlpf 0 vctrl vtune nahvel_lpf
cwvtune vtune 0 10f

* BIAS
xbias vdd 0 en ib_vco ib_div ib_c2c0 ib_c2c1 ib_cp icp_ref vmid nahvel_bias
cwib_vco ib_vco 0 20f

* OSCILLATOR AND COIL
xvco vdd_core 0 tankp tankn vtune b0 b1 b2 b3 ib_vco en 0 nahvel_vco
xcoil 0 tankp tankn nahvel_coil
cwtankp tankp 0 15f
cwtankn tankn 0 15f

* LOADS
* The divider outputs and the clock buffer output carry capacitor stand-ins for their own
* loads (the second buffer input, and the clkinv_16 input plus 100 fF of wire).
xdiv vdd 0 tankp tankn divp divn ib_div nahvel_div2
xbuf vdd 0 tankp tankn clkout ib_c2c0 nahvel_c2c
cdivp divp 0 20f
cdivn divn 0 20f
cclk clkout 0 130f

* START
* The tank starts 20 mV apart around its own common mode (cm, from an operating point of the
* same supply), and every other node starts at its DC value.
.ic v(tankp)={cm+0.01} v(tankn)={cm-0.01}
.options method=trap klu

.control
set num_threads=1

* METHOD
* Frequency is the mean rate of the differential tank's rising zero crossings over the last
* window_ns of a run_ns run at a step of 6.25 ps, about 50 steps a cycle.
let run_ns = 10
let window_ns = 4
let step = 6.25e-12

* JOBS
* Jobs 0 to 79 are five runs a code (0.45, 0.85 and 1.25 V, then 0.85 V at vdd +50 mV and
* -50 mV). The rest (gain at lock, gain at vdd/2) are added once the first ones are read.
setplot const
let jobs = 120
let jcode = vector(jobs)*0
let jvt = vector(jobs)*0
let jdvdd = vector(jobs)*0
let jf = vector(jobs)*0 - 1
let jpower = vector(jobs)*0
let jamp = vector(jobs)*0
let jcm = vector(jobs)*0
let first = 80
let count = first
let failed = 0
let job = 0
while job < first
  let cc = floor(job/5)
  let kind = job - 5*cc
  let jcode[job] = cc
  let jvt[job] = 0.85
  if kind = 0
    let jvt[job] = 0.45
  end
  if kind = 2
    let jvt[job] = 1.25
  end
  if kind = 3
    let jdvdd[job] = 0.05
  end
  if kind = 4
    let jdvdd[job] = -0.05
  end
  let job = job + 1
end

* TANK COMMON MODE
* One operating point for each supply, since the bank and vtune do not move the tank's DC level.
let cmlist = vector(3)*0
let supply = 0
foreach index 0 1 2
  if $index = 0
    alterparam dvdd = 0
  end
  if $index = 1
    alterparam dvdd = 0.05
  end
  if $index = 2
    alterparam dvdd = -0.05
  end
  reset
  op
  let const.cmlist[$index] = v(tankp)
  if $index = 0
    let const.supply = v(vdd)
  end
  destroy all
end
setplot const

* RUNS
let job = 0
while job < count
  let value = jcode[job]
  alterparam code = $&value
  let value = jvt[job]
  alterparam vt = $&value
  let value = jdvdd[job]
  alterparam dvdd = $&value
  let value = cmlist[0]
  if jdvdd[job] > 0.01
    let value = cmlist[1]
  end
  if jdvdd[job] < -0.01
    let value = cmlist[2]
  end
  alterparam cm = $&value
  reset
  let stop = run_ns*1e-9
  let start = stop - window_ns*1e-9
  tran $&step $&stop 0 $&step

* A failed measure keeps the value set here, and a run without a full swing is discarded
* so that crossings of numerical noise never pass as a frequency.
  let tfirst = -1
  let tsecond = -1
  let tlast = -1
  let swing = 0
  let vdiff = v(tankp)-v(tankn)
  meas tran tfirst when vdiff=0 rise=1 from=$&start
  meas tran tsecond when vdiff=0 rise=2 from=$&start
  meas tran tlast when vdiff=0 rise=last from=$&start
  meas tran swing pp vdiff from=$&start to=$&stop
  let pcore = i(vcore)*v(vdd)
  meas tran pavg avg pcore from=$&start to=$&stop
  meas tran vcm avg v(tankp) from=$&start to=$&stop
  if tfirst > 0 & tsecond > tfirst & tlast > tsecond & swing > 0.2
    let periods = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
    let const.jf[const.job] = periods/(tlast - tfirst)/1e6
    let const.jpower[const.job] = pavg*1e3
    let const.jamp[const.job] = swing/2
    let const.jcm[const.job] = vcm
  else
    let const.failed = const.failed + 1
  end
  destroy all
  setplot const
  let job = job + 1

* SECOND JOBS
* After the first 80 runs: two runs 0.1 V apart around the lock voltage of every code whose
* window holds 3.2 GHz (kept inside the window), and two around vdd/2 at the preset code.
  if job = first & failed = 0
    let preset = 0
    let best = 1e9
    let cc = 0
    while cc < 16
      let flo = jf[5*cc]
      let fmid = jf[5*cc+1]
      let fhi = jf[5*cc+2]
      if abs(fmid - 3200) < best
        let best = abs(fmid - 3200)
        let preset = cc
      end
      if flo <= 3200 & fhi >= 3200
        if fmid >= 3200
          let lock = 0.45 + 0.4*(3200 - flo)/(fmid - flo)
        else
          let lock = 0.85 + 0.4*(3200 - fmid)/(fhi - fmid)
        end
        let low = lock - 0.05
        if low < 0.45
          let low = 0.45
        end
        if low > 1.15
          let low = 1.15
        end
        let jcode[count] = cc
        let jvt[count] = low
        let jcode[count+1] = cc
        let jvt[count+1] = low + 0.1
        let count = count + 2
      end
      let cc = cc + 1
    end
    let locks = (count - first)/2
    let jcode[count] = preset
    let jvt[count] = supply/2 - 0.05
    let jcode[count+1] = preset
    let jvt[count+1] = supply/2 + 0.05
    let count = count + 2
  end
end

* FIGURES
setplot const
echo "failed_runs = $&failed"
if failed = 0
  let flo = vector(16)
  let fmid = vector(16)
  let fhi = vector(16)
  let push = vector(16)
  let cc = 0
  while cc < 16
    let flo[cc] = jf[5*cc]
    let fmid[cc] = jf[5*cc+1]
    let fhi[cc] = jf[5*cc+2]
    let push[cc] = (jf[5*cc+3] - jf[5*cc+4])/0.1
    let cc = cc + 1
  end
  foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let lo = flo[$cc]
    let mid = fmid[$cc]
    let hi = fhi[$cc]
    let p = push[$cc]
    echo "f_c{$cc}_lo_mhz = $&lo"
    echo "f_c{$cc}_mid_mhz = $&mid"
    echo "f_c{$cc}_hi_mhz = $&hi"
    echo "pushing_c{$cc}_mhz_per_v = $&p"
  end

* Bands c and c+1 are judged as a pair: overlap and width both against the narrower band.
  let overlap = vector(15)
  let widths = vector(15)
  let cc = 0
  while cc < 15
    let narrow = fhi[cc] - flo[cc]
    if fhi[cc+1] - flo[cc+1] < narrow
      let narrow = fhi[cc+1] - flo[cc+1]
    end
    let overlap[cc] = 100*(fhi[cc+1] - flo[cc])/narrow
    let widths[cc] = narrow/(fmid[cc] - fmid[cc+1])
    let cc = cc + 1
  end

  let kmin = 1e9
  let kmax = -1e9
  let index = first
  while index < first + 2*locks
    let k = (jf[index+1] - jf[index])/(jvt[index+1] - jvt[index])
    let kc = jcode[index]
    let kv = (jvt[index] + jvt[index+1])/2
    echo "kvco_lock_c{$&kc}_mhz_per_v = $&k"
    echo "vtune_lock_c{$&kc}_v = $&kv"
    if k < kmin
      let kmin = k
    end
    if k > kmax
      let kmax = k
    end
    let index = index + 2
  end

  let index = first + 2*locks
  let fpre = (jf[index] + jf[index+1])/2
  let kpre = (jf[index+1] - jf[index])/0.1
  let mid = 5*preset + 1
  let pw = jpower[mid]
  let ad = jamp[mid]
  let cm = jcm[mid]
  let fmin = vecmin(flo)
  let fmax = vecmax(fhi)
  let ovl = vecmin(overlap)
  let wmin = vecmin(widths)
  let pmax = vecmax(abs(push))
  echo "f_bank_min_mhz = $&fmin"
  echo "f_bank_max_mhz = $&fmax"
  echo "overlap_min_pct = $&ovl"
  echo "band_width_min_steps = $&wmin"
  echo "lock_codes = $&locks"
  if locks > 0
    echo "kvco_lock_min_mhz_per_v = $&kmin"
    echo "kvco_lock_max_mhz_per_v = $&kmax"
  end
  echo "pushing_max_mhz_per_v = $&pmax"
  echo "preset_code = $&preset"
  echo "f_preset_vmid_mhz = $&fpre"
  echo "kvco_preset_vmid_mhz_per_v = $&kpre"
  echo "power_mw = $&pw"
  echo "amplitude_diff_v = $&ad"
  echo "tank_cm_v = $&cm"
end
.endc

.end
