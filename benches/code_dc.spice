* Ilorel trim bits for a fixed code, from the parameter code
vt0 t0s 0 {vdd*(code%2)}
vt1 t1s 0 {vdd*(floor(code/2)%2)}
vt2 t2s 0 {vdd*(floor(code/4)%2)}
vt3 t3s 0 {vdd*(floor(code/8)%2)}
vt4 t4s 0 {vdd*(floor(code/16)%2)}
vt5 t5s 0 {vdd*(floor(code/32)%2)}
vt6 t6s 0 {vdd*(floor(code/64)%2)}
