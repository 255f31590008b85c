* nahvel_c2c on the tank into the converter clock and on the divider into the TSPC clock
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/nahvel_div2.spice
.include ../build/xschem/nahvel_c2c.spice
.include ../build/xschem/nahvel_tspc16.spice
.include ../build/xschem/nahvel_bias.spice
.param vdd=1.8
.param fin=3.2e9 amp=0.4 cm=0.9

* SUPPLIES
* The buffers and their loads have their own supplies so that each power figure includes its load.
vout vdd_out 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
vtspc vdd_tspc 0 {vdd}

* TANK STAND-IN
* A sine pair through 200 Ohm each side stands in for the tank's swing and source impedance.
vtp tank_p 0 sin({cm} {amp} {fin} 0 0 0)
vtn tank_n 0 sin({cm} {amp} {fin} 0 0 180)
rtp tank_p inp 200
rtn tank_n inn 200

* BIAS
* The bias cell runs from its own supply, so that the power figures hold only the cells under test.
* Outputs that feed no cell here end in diode-connected nfet_01v8 like the receiving blocks' own.
vbias vdd_bias 0 {vdd}
ven en_source 0 {vdd}
ren en_source en_a 50
xen1 en_a 0 0 vdd_bias vdd_bias en_b sky130_fd_sc_hd__inv_2
xen2 en_b 0 0 vdd_bias vdd_bias en sky130_fd_sc_hd__inv_4
xbias vdd_bias 0 en ib_vco ibias_div ibias_out ibias_buf ib_cp icp_ref vmid nahvel_bias
xvco_diode ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xcp_diode ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xicp_diode icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* CONVERTER CLOCK PATH
vmo inp out_inp 0
xout vdd_out 0 out_inp inn clk_out ibias_out nahvel_c2c
xconv clk_out 0 0 vdd_out vdd_out conv_clk sky130_fd_sc_hd__clkinv_16
cw_clk_out clk_out 0 100f  $ wire to the converter

* DIVIDER PATH
xdiv2 vdd_div 0 inp inn div_p div_n ibias_div nahvel_div2
cw_div_p div_p 0 5f  $ wire estimate, 20 um
cw_div_n div_n 0 5f  $ wire estimate, 20 um
xdiv vdd_buf 0 div_p div_n clk_div ibias_buf nahvel_c2c
xtspc vdd_tspc 0 clk_div rstn fdiv nahvel_tspc16
cw_clk_div clk_div 0 10f  $ wire estimate, 40 um

* TSPC RESET
vrst rst_source 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_source rst_a 50
xrst1 rst_a 0 0 vdd_tspc vdd_tspc rst_b sky130_fd_sc_hd__inv_2
xrst2 rst_b 0 0 vdd_tspc vdd_tspc rstn sky130_fd_sc_hd__inv_4

.options method=trap

.control
set num_threads=1

* TRANSIENT
* 16 tank periods settle, then 32 tank periods (16 divided periods) are measured.
let period = 1/3.2e9
let step = period/50
let fine = period/400
let settle = 16*period
let stop = 48*period
tran $&fine $&stop 0 $&step

meas tran supply avg v(vdd_out) from=$&settle to=$&stop
meas tran i_out avg i(vout) from=$&settle to=$&stop
meas tran i_div avg i(vbuf) from=$&settle to=$&stop
meas tran out_low_v min v(conv_clk) from=$&settle to=$&stop
meas tran out_high_v max v(conv_clk) from=$&settle to=$&stop
let power_out_mw = -i_out*supply*1e3
let power_div_mw = -i_div*supply*1e3
echo "power_out_mw = $&power_out_mw"
echo "power_div_mw = $&power_div_mw"

* FULL SWING IN EVERY PERIOD
* Crossings of 80% rising and 20% falling at the converter clock, against tank periods.
let conv = v(conv_clk)/supply
let tank = v(inp)-v(inn)
let last = length(time)-1
let inwin = time[1,last] ge settle
let a = tank[0,last-1]
let b = tank[1,last]
let edges = (a lt 0) and (b ge 0) and inwin
let count_tank = mean(edges)*length(edges)
let a = conv[0,last-1]
let b = conv[1,last]
let edges = (a lt 0.8) and (b ge 0.8) and inwin
let count_high = mean(edges)*length(edges)
let edges = (a gt 0.2) and (b le 0.2) and inwin
let count_low = mean(edges)*length(edges)
let out_missed = abs(count_tank-count_high)+abs(count_tank-count_low)
echo "out_missed = $&out_missed"

* DUTY CYCLE
* Share of time above vdd/2 over whole periods, on a uniform grid of 400 points a tank period.
linearize v(conv_clk) v(clk_div) v(vdd_out) v(out_inp) i(vmo)
let inwin = time ge settle
let above = v(conv_clk) gt v(vdd_out)/2
let duty_out_pct = 100*mean(above and inwin)/mean(inwin)
let above = v(clk_div) gt v(vdd_out)/2
let duty_div_pct = 100*mean(above and inwin)/mean(inwin)
echo "duty_out_pct = $&duty_out_pct"
echo "duty_div_pct = $&duty_div_pct"

* INPUT CAPACITANCE
* Fundamental of the current into the converter path buffer against its input voltage.
let omega = 2*pi*3.2e9
let cosine = cos(omega*time)*inwin
let sine = sin(omega*time)*inwin
let current = (mean(i(vmo)*cosine)-j(mean(i(vmo)*sine)))/mean(inwin)
let voltage = (mean(v(out_inp)*cosine)-j(mean(v(out_inp)*sine)))/mean(inwin)
let cin_ff = imag(current/voltage)/omega*1e15
echo "cin_ff = $&cin_ff"
.endc

.end
