* startup: bias start-up after PD falls and after a slow supply ramp

* PD falls at 10 us with the supply up, EN rises with it
Vdd VDD 0 {vdd}
Ven en_src 0 pulse(0 {vdd} 10u 1n 1n 1 2)
Ren en_src EN 200
Vpd pd_src 0 pulse({vdd} 0 10u 1n 1n 1 2)
Rpd pd_src PD 200
xbias VDD 0 EN PD IB_OTA IB_RECT IB_PKD VCMI VCMO VRB ENA ENA_B kabenv_bias

* supply ramps over 10 us with PD and EN low
Vdd_ramp VDD_RAMP 0 pwl(0 0 10u {vdd})
Ven_ramp en_ramp_src 0 0
Ren_ramp en_ramp_src EN_RAMP 200
Vpd_ramp pd_ramp_src 0 0
Rpd_ramp pd_ramp_src PD_RAMP 200
xbias_ramp VDD_RAMP 0 EN_RAMP PD_RAMP OTA_RAMP RECT_RAMP PKD_RAMP VCMI_RAMP VCMO_RAMP VRB_RAMP ENA_RAMP ENA_B_RAMP kabenv_bias

* receiving diodes and gate loads
XLota IB_OTA IB_OTA 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLrect IB_RECT IB_RECT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpkd IB_PKD IB_PKD 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cena ENA 0 100f
Cenab ENA_B 0 100f
Ccmi VCMI 0 200f
Crb VRB 0 200f
Ccmo VCMO 0 200f
XLota_r OTA_RAMP OTA_RAMP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLrect_r RECT_RAMP RECT_RAMP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpkd_r PKD_RAMP PKD_RAMP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cena_r ENA_RAMP 0 100f
Cenab_r ENA_B_RAMP 0 100f
Ccmi_r VCMI_RAMP 0 200f
Crb_r VRB_RAMP 0 200f
Ccmo_r VCMO_RAMP 0 200f

.control
set num_threads=1
save v(xbias.vres) v(xbias_ramp.vres)
tran 2n 16u 0 2n

* the reference current is read as its drop on the beta-multiplier resistor
linearize v(xbias.vres) v(xbias_ramp.vres)
wrdata startup_pd.txt v(xbias.vres)
wrdata startup_ramp.txt v(xbias_ramp.vres)
echo "startup_runs = 1"
.endc
.end
