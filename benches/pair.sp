inverter pair: rise-time skew between the A and B outputs

.param cload=10f
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
xdut vdd vss in in outa outb inverter_pair_test
Cloada outa 0 {cload}
Cloadb outb 0 {cload}

.tran 1p 15n 0 2p
.meas tran rise_a trig v(outa) val='0.1*vdd' rise=1 targ v(outa) val='0.9*vdd' rise=1
.meas tran rise_b trig v(outb) val='0.1*vdd' rise=1 targ v(outb) val='0.9*vdd' rise=1
.meas tran skew_pct param='abs(rise_a-rise_b)/(0.5*(rise_a+rise_b))*100'
.end
