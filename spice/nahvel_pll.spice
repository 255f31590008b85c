* Nahvel top level
* Wire loads (cw*) are estimated from the expected wire lengths at about 0.1 fF per um of
* metal 2 over substrate, rounded up. They go once the blocks are drawn and extracted.
* Each block has its own supply pin, so the oscillator's rail can be kept apart from the
* switching blocks' and each block's power can be read.

.subckt nahvel_pll vdd_bias vdd_pfd vdd_cp vdd_vco vdd_div vdd_out vss ref fdiv clk_out vtune late
+ b0 b1 b2 b3 trim0 trim1 trim2 trim3
+ en_bias en_vco en_cp en_pfd preset div_rstn

* BIAS
xbias vdd_bias vss en_bias ib_vco ib_div ib_c2c0 ib_c2c1 ib_cp icp_ref vmid nahvel_bias
cwib_vco ib_vco vss 20f
cwib_div ib_div vss 20f
cwib_c2c0 ib_c2c0 vss 20f
cwib_c2c1 ib_c2c1 vss 20f
cwib_cp ib_cp vss 15f
cwicp_ref icp_ref vss 15f
cwvmid vmid vss 15f

* DETECTOR
xpfd vdd_pfd vss ref fdiv en_pfd up upb dn dnb late nahvel_pfd
cwref ref vss 20f
cwfdiv fdiv vss 30f
cwup up vss 5f
cwupb upb vss 5f
cwdn dn vss 5f
cwdnb dnb vss 5f

* PUMP AND FILTER
xcp vdd_cp vss up upb dn dnb vctrl icp_ref ib_cp trim0 trim1 trim2 trim3 en_cp preset vmid nahvel_cp
xlpf vss vctrl vtune nahvel_lpf
cwvctrl vctrl vss 10f
cwvtune vtune vss 10f

* OSCILLATOR
* preset shorts the tail's noise filter while the search counts, so the tail settles at once.
xvco vdd_vco vss tankp tankn vtune b0 b1 b2 b3 ib_vco en_vco preset nahvel_vco
xcoil vss tankp tankn nahvel_coil
cwtankp tankp vss 15f
cwtankn tankn vss 15f

* FEEDBACK DIVIDER
xdiv2 vdd_div vss tankp tankn div2p div2n ib_div nahvel_div2
cwdiv2p div2p vss 10f
cwdiv2n div2n vss 10f
xc2cdiv vdd_div vss div2p div2n clk_div ib_c2c0 nahvel_c2c
cwclk_div clk_div vss 10f
xtspc vdd_div vss clk_div div_rstn fdiv nahvel_tspc16

* OUTPUT BUFFER
xc2cout vdd_out vss tankp tankn clk_out ib_c2c1 nahvel_c2c

.ends nahvel_pll
