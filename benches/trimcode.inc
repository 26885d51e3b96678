* Trim code held by the bench
.param code=32
vt5 t5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt5 t5_s trim5 1k
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
rt4 t4_s trim4 1k
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt3 t3_s trim3 1k
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
rt2 t2_s trim2 1k
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1_s trim1 1k
vt0 t0_s 0 {vdd*(code-2*floor(code/2))}
rt0 t0_s trim0 1k
