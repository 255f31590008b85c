* Nahvel loop on behavioural blocks, for the pump and filter values
.param vdd=1.8 vmid=0.9 icp=96u n=32 fref=100meg
.param kvco=377meg fmid=3.217g phase0=0.1

* REFERENCE AND DIVIDED CLOCK
bref ref 0 v = {vdd}/2*(1+tanh(20*sin(2*3.141592653589793*fref*time)))
gphase 0 ph cur = '(fmid + kvco*(v(vtune)-vmid))/n - fref'
cphase ph 0 1
.ic v(ph)={-phase0}
bdiv div 0 v = {vdd}/2*(1+tanh(20*sin(2*3.141592653589793*(fref*time + v(ph)))))

* DETECTOR
aref [ref div] [dref ddiv] adc
.model adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
aup one dref zero rst up upn dff
adn one ddiv zero rst dn dnn dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aone one tiehigh
azero zero tielow
.model tielow d_pulldown
.model tiehigh d_pullup
aboth [up dn] both and2
.model and2 d_and(rise_delay=200p fall_delay=10p)
arst both rst buf
.model buf d_buffer(rise_delay=10p fall_delay=10p)
aout [up dn] [vup vdn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* PUMP AND FILTER
gpump 0 vctrl cur = '{icp}*(v(vup)-v(vdn))'
r1 vctrl n1 8k
c1 n1 0 90p
c2 vctrl 0 3.3p
r3 vctrl vtune 4k
c3 vtune 0 1.55p
.ic v(vctrl)={vmid} v(n1)={vmid} v(vtune)={vmid}

.options method=trap
.tran 50p 8u uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(div) v(vtune)
meas tran vtune_end find v(vtune) at=7.9u
.endc
.end
