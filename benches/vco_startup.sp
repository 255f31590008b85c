Nahvel oscillator: small-signal start-up margin at every code and both varactor ends

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/nahvel_vco.spice
.include build/xschem/nahvel_coil.spice
.include build/xschem/nahvel_div2.spice
.include build/xschem/nahvel_c2c.spice
.include build/xschem/nahvel_bias.spice

* Margin = Gcore / Gloss at the small-signal resonance. Gcore = (gm - gds)/2 of each cross-coupled
* pair from .op, Gloss = Re(Y) of everything on the tank with the pairs' own part taken out, plus the coil.

.param code=0 vt=0.9
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}

* SUPPLY
vsup vdd 0 {vdd}

* BAND BITS AND ENABLE
vbit0 bit0 0 {c0*vdd}
vbit1 bit1 0 {c1*vdd}
vbit2 bit2 0 {c2*vdd}
vbit3 bit3 0 {c3*vdd}
ven enable 0 {vdd}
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

* OSCILLATOR WITH ITS LOADS
xvco vdd 0 tankp tankn vtune b0 b1 b2 b3 ib_vco en 0 nahvel_vco
xdiv vdd 0 tankp tankn divp divn ib_div nahvel_div2
xbuf vdd 0 tankp tankn clkout ib_c2c0 nahvel_c2c
cdivp divp 0 20f
cdivn divn 0 20f
cclk clkout 0 130f

* DIFFERENTIAL PROBES
* The two half sources hold tankp and tankn at one DC level, which is what the coil does, and
* drive 1 V differential with no common-mode part. The coil gets its own probe.
vprobep tankp tankmid dc 0 ac 0.5
vproben tankmid tankn dc 0 ac 0.5
xcoil 0 coilp coiln nahvel_coil
vcoilp coilp coilmid dc 0 ac 0.5
vcoiln coilmid coiln dc 0 ac 0.5
rcoilmid coilmid 0 1meg

.options method=trap

.control
set num_threads=1

setplot const
let mlo = vector(16)*0
let mhi = vector(16)*0
let flo = vector(16)*0
let fhi = vector(16)*0
let failed = 0

foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$cc
  foreach end 0 1
    if $end = 0
      alterparam vt=0.45
    else
      alterparam vt=1.25
    end
    reset
    op
    let gcore = (@m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] - @m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds])/2
    set gcore = $&gcore
    ac lin 301 2e9 5e9

* A failed resonance search keeps the value set here.
    let fres = -1
    let ytank = -i(vprobep)
    let ycoil = -i(vcoilp)
    let bsum = imag(ytank) + imag(ycoil)
    let gtank = real(ytank)
    let gcoil = real(ycoil)
    meas ac fres when bsum=0
    let margin = -1
    if fres > 0
      meas ac gsum find gtank at=$&fres
      meas ac gloss find gcoil at=$&fres
      let margin = $gcore/(gsum + $gcore + gloss)
    else
      let const.failed = const.failed + 1
    end
    if $end = 0
      let const.mlo[$cc] = margin
      let const.flo[$cc] = fres/1e6
    else
      let const.mhi[$cc] = margin
      let const.fhi[$cc] = fres/1e6
    end
    destroy all
  end
end

* FIGURES
setplot const
echo "failed_runs = $&failed"
if failed = 0
  foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let lo = mlo[$cc]
    let hi = mhi[$cc]
    echo "margin_c{$cc}_lo = $&lo"
    echo "margin_c{$cc}_hi = $&hi"
  end
  let mmin = vecmin(mlo)
  if vecmin(mhi) < mmin
    let mmin = vecmin(mhi)
  end
  let fsmall = vecmin(flo)
  echo "margin_min = $&mmin"
  echo "f_small_signal_min_mhz = $&fsmall"
end
.endc

.end
