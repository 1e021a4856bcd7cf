* first-order RC low-pass, corner at 1 MHz, for the ngspice process tests
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.1549431p
.end
