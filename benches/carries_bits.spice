* carries bench trim bits
* Typed out by scripts/code_steps.py; do not edit by hand.
* codes 15,16,31,32,63,64 from 0,1.0,1.8,3.0,3.8,5.0 us
vt0 t0s 0 pwl(0 {vdd*1} 1.0u {vdd*1} 1.0001u {vdd*0} 1.8u {vdd*0} 1.8001u {vdd*1} 3.0u {vdd*1} 3.0001u {vdd*0} 3.8u {vdd*0} 3.8001u {vdd*1} 5.0u {vdd*1} 5.0001u {vdd*0})
vt1 t1s 0 pwl(0 {vdd*1} 1.0u {vdd*1} 1.0001u {vdd*0} 1.8u {vdd*0} 1.8001u {vdd*1} 3.0u {vdd*1} 3.0001u {vdd*0} 3.8u {vdd*0} 3.8001u {vdd*1} 5.0u {vdd*1} 5.0001u {vdd*0})
vt2 t2s 0 pwl(0 {vdd*1} 1.0u {vdd*1} 1.0001u {vdd*0} 1.8u {vdd*0} 1.8001u {vdd*1} 3.0u {vdd*1} 3.0001u {vdd*0} 3.8u {vdd*0} 3.8001u {vdd*1} 5.0u {vdd*1} 5.0001u {vdd*0})
vt3 t3s 0 pwl(0 {vdd*1} 1.0u {vdd*1} 1.0001u {vdd*0} 1.8u {vdd*0} 1.8001u {vdd*1} 3.0u {vdd*1} 3.0001u {vdd*0} 3.8u {vdd*0} 3.8001u {vdd*1} 5.0u {vdd*1} 5.0001u {vdd*0})
vt4 t4s 0 pwl(0 {vdd*0} 1.0u {vdd*0} 1.0001u {vdd*1} 3.0u {vdd*1} 3.0001u {vdd*0} 3.8u {vdd*0} 3.8001u {vdd*1} 5.0u {vdd*1} 5.0001u {vdd*0})
vt5 t5s 0 pwl(0 {vdd*0} 3.0u {vdd*0} 3.0001u {vdd*1} 5.0u {vdd*1} 5.0001u {vdd*0})
vt6 t6s 0 pwl(0 {vdd*0} 5.0u {vdd*0} 5.0001u {vdd*1})
