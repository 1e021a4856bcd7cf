* static gain and trim pins through 1 kohm, gain code set by c1..c4, trim code by trim_bit0..trim_bit5
.param c1=0 c2=0 c3=0 c4=0
vt1 pt1 0 {c1*vdd}
vt2 pt2 0 {c2*vdd}
vt3 pt3 0 {c3*vdd}
vt4 pt4 0 {c4*vdd}
rt1 pt1 t1 1k
rt2 pt2 t2 1k
rt3 pt3 t3 1k
rt4 pt4 t4 1k

* trim code, mid-scale 100000 unless set
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=1
vtrim0 ptrim0 0 {trim_bit0*vdd}
vtrim1 ptrim1 0 {trim_bit1*vdd}
vtrim2 ptrim2 0 {trim_bit2*vdd}
vtrim3 ptrim3 0 {trim_bit3*vdd}
vtrim4 ptrim4 0 {trim_bit4*vdd}
vtrim5 ptrim5 0 {trim_bit5*vdd}
rtrim0 ptrim0 trim0 1k
rtrim1 ptrim1 trim1 1k
rtrim2 ptrim2 trim2 1k
rtrim3 ptrim3 trim3 1k
rtrim4 ptrim4 trim4 1k
rtrim5 ptrim5 trim5 1k
