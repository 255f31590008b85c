Nahvel TSPC divide-by-16 at 1.6 GHz

.param fclk=1.6e9 trel=2.2n
.param cwire=20f

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdut vdut 0 {vdd}

* CLOCK
* Kit inverter chain in place of the CML-to-CMOS buffer that drives clk in the loop.
Vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/fclk-40p} {1/fclk})
Rclk clk_src clk_in 50
xc1 clk_in vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_2
xc2 clk_n vss vss vdd vdd clk_drv sky130_fd_sc_hd__inv_4
* clock charge probe
Vcin clk_drv clk 0

* RESET
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
Rrst rst_src rst_in 50
xr1 rst_in vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1
xr2 rst_n vss vss vdd vdd rstn sky130_fd_sc_hd__inv_2

xdut vdut vss clk rstn out nahvel_tspc16

* LOAD
* wire estimate, 120 um to the detector
Cw_fdiv out 0 {cwire}
* detector with its reference idle
xpfd vdd vss vss out vdd pfd_up pfd_upb pfd_dn pfd_dnb pfd_late nahvel_pfd

.options method=trap klu

.control
set num_threads=1
save v(vdd) v(clk) v(rstn) v(out) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) i(vdut) i(vcin)

* DIVISION AT 1.6 GHZ
tran 2p 48n 0 12p
let half = v(vdd)[0] / 2
let n = length(time)
let tt = time[1,n-1]

meas tran t_rel when v(rstn)=$&half rise=1
meas tran t_c0 when v(clk)=$&half rise=1 td=10n
meas tran t_c48 when v(clk)=$&half rise=49 td=10n
let t_after = t_rel + 0.1n
meas tran t_o2 when v(out)=$&half rise=2 td=$&t_after
meas tran t_o5 when v(out)=$&half rise=5 td=$&t_after
let tclk = (t_c48 - t_c0) / 48
* clock edges counted between three output periods, so that a picosecond of edge
* interpolation cannot move the ratio off 16
let clk_high = v(clk) gt half
let clk_edges = mean((clk_high[1,n-1] - clk_high[0,n-2] gt 0) * (tt gt t_o2) * (tt le t_o5)) * (n - 1)
let ratio = clk_edges / 3
echo "ratio = $&ratio"

* EDGES FROM RESET RELEASE TO FIRST OUT RISE
* Each stage toggles on the rising edge of the one before, so the edge that
* launched the first out rise is traced back stage by stage.
let b0 = v(clk) gt half
let b1 = v(xdut.q1) gt half
let b2 = v(xdut.q2) gt half
let b3 = v(xdut.q3) gt half
let b4 = v(xdut.q4) gt half
meas tran t_s1 when v(xdut.q1)=$&half rise=1 td=$&t_rel
meas tran t_s2 when v(xdut.q2)=$&half rise=1 td=$&t_rel
meas tran t_s3 when v(xdut.q3)=$&half rise=1 td=$&t_rel
meas tran t_s4 when v(xdut.q4)=$&half rise=1 td=$&t_rel
meas tran t_s5 when v(out)=$&half rise=1 td=$&t_rel
let r1 = mean((b0[1,n-1] - b0[0,n-2] gt 0) * (tt gt t_rel) * (tt le t_s1)) * (n - 1)
let r2 = mean((b1[1,n-1] - b1[0,n-2] gt 0) * (tt gt t_rel) * (tt le t_s2)) * (n - 1)
let r3 = mean((b2[1,n-1] - b2[0,n-2] gt 0) * (tt gt t_rel) * (tt le t_s3)) * (n - 1)
let r4 = mean((b3[1,n-1] - b3[0,n-2] gt 0) * (tt gt t_rel) * (tt le t_s4)) * (n - 1)
let r5 = mean((b4[1,n-1] - b4[0,n-2] gt 0) * (tt gt t_rel) * (tt le t_s5)) * (n - 1)
let a4 = r5
let a3 = r4 + 2 * (a4 - 1)
let a2 = r3 + 2 * (a3 - 1)
let a1 = r2 + 2 * (a2 - 1)
let reset_edges = r1 + 2 * (a1 - 1)
if r1 ge 1 & r2 ge 1 & r3 ge 1 & r4 ge 1 & r5 ge 1
  echo "reset_edges = $&reset_edges"
else
  echo "first out rise not traced to a clock edge"
end

* POWER AND CLOCK LOAD
meas tran i_dut avg i(Vdut) from=$&t_o2 to=$&t_o5
let power_mw = -i_dut * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"
let t_q0 = t_c0 - tclk / 4
let t_q1 = t_c0 + tclk / 4
meas tran q_clk integ i(Vcin) from=$&t_q0 to=$&t_q1
let clk_cin_ff = q_clk / v(vdd)[0] * 1e15
echo "clk_cin_ff = $&clk_cin_ff"

* FIRST STAGE SPEED
* Seven runs: 1.6 GHz first, then halving the interval up to 6.4 GHz (38 MHz
* resolution). A point passes when the first stage halves the clock with full swing.
setplot const
let f_pass = 0
let f_fail = 6.4e9
let probe = 1.6e9
let step = 0
while step lt 7
  alterparam fclk = $&probe
  reset
  let tstop = 2.4n + 24 / probe
  let tmax = 1 / probe / 40
  tran 1p $&tstop 0 $&tmax

  let ns = length(time)
  let swing = v(vdd)[0]
  let ts = time[1,ns-1]
  let t_w = tstop - 16 / probe
  let w = ts gt t_w
  let c0 = v(clk) gt swing / 2
  let c1 = v(xdut.q1) gt swing / 2
  let clk_rises = mean((c0[1,ns-1] - c0[0,ns-2] gt 0) * w) * (ns - 1)
  let q1_rises = mean((c1[1,ns-1] - c1[0,ns-2] gt 0) * w) * (ns - 1)
  meas tran q1_hi max v(xdut.q1) from=$&t_w to=$&tstop
  meas tran q1_lo min v(xdut.q1) from=$&t_w to=$&tstop
  let slip = abs(clk_rises - 2 * q1_rises)
  if slip le 1 & q1_rises ge 6 & q1_hi gt 0.9 * swing & q1_lo lt 0.1 * swing
    setplot const
    let f_pass = probe
  else
    setplot const
    let f_fail = probe
  end
  if f_pass eq 0
    let step = 7
  end
  let probe = (f_pass + f_fail) / 2
  let step = step + 1
end
let max_toggle_ghz = f_pass / 1e9
echo "max_toggle_ghz = $&max_toggle_ghz"
.endc
.end
