DTC delay bench
vdd vdda 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 4n 20n)
xbias vdda 0 ibv ibc ib vpre biasgen
xdtc vdda 0 in out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib dtc
.control
set num_threads=1
tran 10p 30n
meas tran tr when v(out)=0.9 fall=1
.endc
.end
