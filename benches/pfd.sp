Nahvel phase-frequency detector at 100 MHz

.param tdiv=0 tslide=0 tper=10n enlevel=1
.param cwire=8f

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCE AND DIVIDER EDGES
Vref ref_src 0 pulse(0 {vdd} 5n 60p 60p {tper/2-60p} {tper})
Rref ref_src ref_in 50
xr1 ref_in vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_2
xr2 ref_n vss vss vdd vdd ref sky130_fd_sc_hd__inv_4
Vdiv div_src 0 pulse(0 {vdd} {5n+tdiv} 60p 60p {tper/2-60p} {tper+tslide/299})
Rdiv div_src div_in 50
xd1 div_in vss vss vdd vdd div_n sky130_fd_sc_hd__inv_2
xd2 div_n vss vss vdd vdd div sky130_fd_sc_hd__inv_4

* ENABLE
Ven en_src 0 pwl(0 0 1n 0 1.1n {enlevel*vdd})
Ren en_src en_in 50
xe1 en_in vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1
xe2 en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd vss ref div en up upb dn dnb late nahvel_pfd

* PUMP INPUTS
* The pump's steering drivers take each line into one kit inv_2.
xpump_up up vss vss vdd vdd pump_up_n sky130_fd_sc_hd__inv_2
xpump_upb upb vss vss vdd vdd pump_upb_n sky130_fd_sc_hd__inv_2
xpump_dn dn vss vss vdd vdd pump_dn_n sky130_fd_sc_hd__inv_2
xpump_dnb dnb vss vss vdd vdd pump_dnb_n sky130_fd_sc_hd__inv_2
* wire estimate, 50 um to the pump
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* LATE FLAG LOAD
xl1 late vss vss vdd vdd late_n sky130_fd_sc_hd__inv_1

.options method=trap

.control
set num_threads=1

* ZERO ERROR
tran 2p 20n 0 3p
let half = v(vdd)[0] / 2
let tur = -1
let tuf = -1
let tdr = -1
let tdf = -1
let tubf = -1
let tubr = -1
let tdbf = -1
let tdbr = -1
meas tran tur when v(up)=$&half rise=1 td=14n
meas tran tuf when v(up)=$&half fall=1 td=14n
meas tran tdr when v(dn)=$&half rise=1 td=14n
meas tran tdf when v(dn)=$&half fall=1 td=14n
meas tran tubf when v(upb)=$&half fall=1 td=14n
meas tran tubr when v(upb)=$&half rise=1 td=14n
meas tran tdbf when v(dnb)=$&half fall=1 td=14n
meas tran tdbr when v(dnb)=$&half rise=1 td=14n
* the reset pulse on the flops (net rst, named in the schematic and on the drawn wire)
let trsr = -1
let trsf = -1
meas tran trsr when v(xdut.rst)=$&half rise=1 td=14n
meas tran trsf when v(xdut.rst)=$&half fall=1 td=14n
let late0 = v(late)[length(v(late)) - 1] gt half

if tur > 0 & tuf > tur & tdr > 0 & tdf > tdr & tubf > 0 & tubr > 0 & tdbf > 0 & tdbr > 0
  let later_rise = tur
  if tdr > tur
    let later_rise = tdr
  end
  let later_fall = tuf
  if tdf > tuf
    let later_fall = tdf
  end
  let overlap_ns = (later_fall - later_rise) * 1e9
  let up_width_ns = (tuf - tur) * 1e9
  let dn_width_ns = (tdf - tdr) * 1e9
  let cross_skew_up_ps = abs(tur - tubf) * 1e12
  if abs(tuf - tubr) * 1e12 > cross_skew_up_ps
    let cross_skew_up_ps = abs(tuf - tubr) * 1e12
  end
  let cross_skew_dn_ps = abs(tdr - tdbf) * 1e12
  if abs(tdf - tdbr) * 1e12 > cross_skew_dn_ps
    let cross_skew_dn_ps = abs(tdf - tdbr) * 1e12
  end
  let updn_skew_ps = abs(tur - tdr) * 1e12
  echo "overlap_ns = $&overlap_ns"
  echo "up_width_ns = $&up_width_ns"
  echo "dn_width_ns = $&dn_width_ns"
  echo "cross_skew_up_ps = $&cross_skew_up_ps"
  echo "cross_skew_dn_ps = $&cross_skew_dn_ps"
  echo "updn_skew_ps = $&updn_skew_ps"
  echo "late_zero = $&late0"
  if trsr > 0 & trsf > trsr
    let reset_pulse_ns = (trsf - trsr) * 1e9
    echo "reset_pulse_ns = $&reset_pulse_ns"
  end
else
  echo "no complete up and dn pulse at zero error"
end

* DIVIDER LAGS BY 3 NS
alterparam tdiv=3n
reset
tran 10p 20n 0 20p
let late_lag = v(late)[length(v(late)) - 1] gt v(vdd)[0] / 2
echo "late_lag = $&late_lag"

* DIVIDER LEADS BY 3 NS
alterparam tdiv=-3n
reset
tran 10p 20n 0 20p
let late_lead = v(late)[length(v(late)) - 1] gt v(vdd)[0] / 2
echo "late_lead = $&late_lead"

* ENABLE LOW
alterparam tdiv=3n
alterparam enlevel=0
reset
tran 10p 20n 0 20p
meas tran up_max max v(up) from=2n to=20n
let up_with_en_low = up_max
echo "up_with_en_low = $&up_with_en_low"

* DIVIDED EDGE SLIDING FROM -30 TO +30 PS
* 300 cycles at the loop decks' largest step, 100 ps: a reset race once left a flop set here
* at 100 ps and not at 20 ps (doc/failures.md). The cycles are 6 ns long, which saves a fifth
* of the run's time, and the inputs stay high 1 ns past the reset at slow. benches/pfd_slide.py
* counts the pulses.
alterparam enlevel=1
alterparam tdiv=-30p
alterparam tslide=60p
alterparam tper=6n
reset
save v(vdd) v(ref) v(up) v(dn) v(xdut.rst)
tran 10p 1.805u 0 100p
set wr_singlescale
set wr_vecnames
wrdata slide.txt v(vdd) v(ref) v(up) v(dn) v(xdut.rst)
rusage tranpoints
.endc
.end
