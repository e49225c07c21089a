* trim pattern, bit 6 the msb
vt0 t0src 0 {vdd*(floor(pattern/1)-2*floor(pattern/2))}
vt1 t1src 0 {vdd*(floor(pattern/2)-2*floor(pattern/4))}
vt2 t2src 0 {vdd*(floor(pattern/4)-2*floor(pattern/8))}
vt3 t3src 0 {vdd*(floor(pattern/8)-2*floor(pattern/16))}
vt4 t4src 0 {vdd*(floor(pattern/16)-2*floor(pattern/32))}
vt5 t5src 0 {vdd*(floor(pattern/32)-2*floor(pattern/64))}
vt6 t6src 0 {vdd*(floor(pattern/64)-2*floor(pattern/128))}
rt0 t0src t0 50
rt1 t1src t1 50
rt2 t2src t2 50
rt3 t3src t3 50
rt4 t4src t4 50
rt5 t5src t5 50
rt6 t6src t6 50
