* carries bench trim bits
* Typed out by scripts/code_steps.py; do not edit by hand.
* codes 15,16,31,32,63,64 from 0,3.8,4.6,5.8,6.6,7.8 us
vt0 t0s 0 pwl(0 {vdd*1} 3.8u {vdd*1} 3.8001u {vdd*0} 4.6u {vdd*0} 4.6001u {vdd*1} 5.8u {vdd*1} 5.8001u {vdd*0} 6.6u {vdd*0} 6.6001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0})
vt1 t1s 0 pwl(0 {vdd*1} 3.8u {vdd*1} 3.8001u {vdd*0} 4.6u {vdd*0} 4.6001u {vdd*1} 5.8u {vdd*1} 5.8001u {vdd*0} 6.6u {vdd*0} 6.6001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0})
vt2 t2s 0 pwl(0 {vdd*1} 3.8u {vdd*1} 3.8001u {vdd*0} 4.6u {vdd*0} 4.6001u {vdd*1} 5.8u {vdd*1} 5.8001u {vdd*0} 6.6u {vdd*0} 6.6001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0})
vt3 t3s 0 pwl(0 {vdd*1} 3.8u {vdd*1} 3.8001u {vdd*0} 4.6u {vdd*0} 4.6001u {vdd*1} 5.8u {vdd*1} 5.8001u {vdd*0} 6.6u {vdd*0} 6.6001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0})
vt4 t4s 0 pwl(0 {vdd*0} 3.8u {vdd*0} 3.8001u {vdd*1} 5.8u {vdd*1} 5.8001u {vdd*0} 6.6u {vdd*0} 6.6001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0})
vt5 t5s 0 pwl(0 {vdd*0} 5.8u {vdd*0} 5.8001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0})
vt6 t6s 0 pwl(0 {vdd*0} 7.8u {vdd*0} 7.8001u {vdd*1})
