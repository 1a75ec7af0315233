* carries bench trim bits
* Typed out by scripts/code_steps.py; do not edit by hand.
* codes 15,16,31,32,63,64 from 0,2.0,2.8,4.0,4.8,6.0 us
vt0 t0s 0 pwl(0 {vdd*1} 2.0u {vdd*1} 2.0001u {vdd*0} 2.8u {vdd*0} 2.8001u {vdd*1} 4.0u {vdd*1} 4.0001u {vdd*0} 4.8u {vdd*0} 4.8001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0})
vt1 t1s 0 pwl(0 {vdd*1} 2.0u {vdd*1} 2.0001u {vdd*0} 2.8u {vdd*0} 2.8001u {vdd*1} 4.0u {vdd*1} 4.0001u {vdd*0} 4.8u {vdd*0} 4.8001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0})
vt2 t2s 0 pwl(0 {vdd*1} 2.0u {vdd*1} 2.0001u {vdd*0} 2.8u {vdd*0} 2.8001u {vdd*1} 4.0u {vdd*1} 4.0001u {vdd*0} 4.8u {vdd*0} 4.8001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0})
vt3 t3s 0 pwl(0 {vdd*1} 2.0u {vdd*1} 2.0001u {vdd*0} 2.8u {vdd*0} 2.8001u {vdd*1} 4.0u {vdd*1} 4.0001u {vdd*0} 4.8u {vdd*0} 4.8001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0})
vt4 t4s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1} 4.0u {vdd*1} 4.0001u {vdd*0} 4.8u {vdd*0} 4.8001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0})
vt5 t5s 0 pwl(0 {vdd*0} 4.0u {vdd*0} 4.0001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0})
vt6 t6s 0 pwl(0 {vdd*0} 6.0u {vdd*0} 6.0001u {vdd*1})
