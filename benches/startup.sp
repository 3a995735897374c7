* startup: bias start-up after PD falls and after a slow supply ramp

* PD falls at 10 us with the supply up, EN rises with it
Vdd VDD 0 {vdd}
Ven en_src 0 pulse(0 {vdd} 10u 1n 1n 1 2)
Ren en_src EN 200
Vpd pd_src 0 pulse({vdd} 0 10u 1n 1n 1 2)
Rpd pd_src PD 200
xbias VDD 0 EN PD IB_OTA IB_RECT IB_PKD IB_PRE VCMI VCMO VRB ENA ENA_B RGOOD kabenv_bias

* receiving diodes and gate loads
XLota IB_OTA IB_OTA 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLrect IB_RECT IB_RECT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpkd IB_PKD IB_PKD 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpre IB_PRE IB_PRE 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cena ENA 0 100f
Cenab ENA_B 0 100f
Ccmi VCMI 0 200f
Crb VRB 0 200f
Ccmo VCMO 0 200f
Cgood RGOOD 0 20f

* Whole macro on a supply that ramps over 10 us, EN high and PD low throughout. The
* 100 pF coupling caps start discharged and the floating source carries no signal.
.include cells/kabenv.spice
Vramp VDD_RAMP 0 pwl(0 0 10u {vdd} 20u {vdd})
Ren_ramp VDD_RAMP EN_RAMP 200
Vpd_ramp pd_ramp_src 0 0
Rpd_ramp pd_ramp_src PD_RAMP 200
Xdut VDD_RAMP 0 INP INN EN_RAMP PD_RAMP OUT REF kabenv
Cout OUT 0 2p
Cref REF 0 2p
Ccp src_p INP 100p
Ccn src_n INN 100p
Rsp src_p src_mid 50
Rsn src_n src_mid 50
Rmid src_mid 0 1g

* input error against VCMI, the worse side
Berr err 0 V = max(abs(v(INP) - v(xdut.vcmi)), abs(v(INN) - v(xdut.vcmi)))

.control
set num_threads=1
save v(xbias.vres) v(xdut.xbias.vres) v(err)
tran 2n 16u 0 2n

* the reference current is read as its drop on the beta-multiplier resistor
meas tran settle when v(err)=0.01 fall=last
let pre_ramp_us = (settle - 10u) * 1e6
if pre_ramp_us < 0
  let pre_ramp_us = 0
end
echo "pre_ramp_us = $&pre_ramp_us"
linearize v(xbias.vres) v(xdut.xbias.vres)
wrdata startup_pd.txt v(xbias.vres)
wrdata startup_ramp.txt v(xdut.xbias.vres)
echo "startup_runs = 1"
.endc
.end
