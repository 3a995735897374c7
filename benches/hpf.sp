* hpf: coupling high-pass corner in the chain, from the OTA outputs to the rectifier inputs
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p
Vs sp sn dc 0 ac 1
Rsp sp inp 50
Rsn sn inn 50
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
ac dec 40 10k 100meg
let ratio = mag((v(xdut.recp) - v(xdut.recn)) / (v(xdut.otap) - v(xdut.otan)))
wrdata hpf.txt ratio
echo "hpf_runs = 1"
.endc
.end
