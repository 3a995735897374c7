* cmfb: phase margin of the OTA common-mode loop, opened at CMS through a Tian probe
.include cells/kabenv.spice

.param vac=1 iac=0
Vdd vdd 0 {vdd}
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xota vdd 0 inp inn otap otan cms cmi ib_ota vcmi vcmo ena ena_b kabenv_ota
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Xpkd vdd 0 irect irep out ref ib_pkd ena ena_b kabenv_pkd
Cload out 0 2p
Cref ref 0 2p

* probe: voltage in series from the sense midpoint to the CMFB input, current into the midpoint
Vprobe cms cmi dc 0 ac {vac}
Iprobe 0 cms dc 0 ac {iac}

Vs sp sn dc 0
Rsp sp inp 50
Rsn sn inn 50
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
ac dec 40 100k 20g
wrdata cmfb_voltage.txt i(vprobe) v(cms)
reset
alterparam vac=0
alterparam iac=1
reset
ac dec 40 100k 20g
wrdata cmfb_current.txt i(vprobe) v(cms)
echo "cmfb_runs = 2"
.endc
.end
