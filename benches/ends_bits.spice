* ends bench trim bits
* Typed out by scripts/code_steps.py; do not edit by hand.
* codes 0,127 from 0,2.0 us
vt0 t0s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})
vt1 t1s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})
vt2 t2s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})
vt3 t3s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})
vt4 t4s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})
vt5 t5s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})
vt6 t6s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})
