* codes bench trim bits
* Typed out by scripts/code_steps.py; do not edit by hand.
* codes 0,1,2,3,4,7,8,15,16,31,32,63,64,126,127 from 0,2.0,2.8,3.6,4.4,5.2,6.0,6.8,7.6,8.4,9.2,10.0,10.8,11.6,12.8 us
vt0 t0s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1} 2.8u {vdd*1} 2.8001u {vdd*0} 3.6u {vdd*0} 3.6001u {vdd*1} 4.4u {vdd*1} 4.4001u {vdd*0} 5.2u {vdd*0} 5.2001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0} 6.8u {vdd*0} 6.8001u {vdd*1} 7.6u {vdd*1} 7.6001u {vdd*0} 8.4u {vdd*0} 8.4001u {vdd*1} 9.2u {vdd*1} 9.2001u {vdd*0} 10.0u {vdd*0} 10.0001u {vdd*1} 10.8u {vdd*1} 10.8001u {vdd*0} 12.8u {vdd*0} 12.8001u {vdd*1})
vt1 t1s 0 pwl(0 {vdd*0} 2.8u {vdd*0} 2.8001u {vdd*1} 4.4u {vdd*1} 4.4001u {vdd*0} 5.2u {vdd*0} 5.2001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0} 6.8u {vdd*0} 6.8001u {vdd*1} 7.6u {vdd*1} 7.6001u {vdd*0} 8.4u {vdd*0} 8.4001u {vdd*1} 9.2u {vdd*1} 9.2001u {vdd*0} 10.0u {vdd*0} 10.0001u {vdd*1} 10.8u {vdd*1} 10.8001u {vdd*0} 11.6u {vdd*0} 11.6001u {vdd*1})
vt2 t2s 0 pwl(0 {vdd*0} 4.4u {vdd*0} 4.4001u {vdd*1} 6.0u {vdd*1} 6.0001u {vdd*0} 6.8u {vdd*0} 6.8001u {vdd*1} 7.6u {vdd*1} 7.6001u {vdd*0} 8.4u {vdd*0} 8.4001u {vdd*1} 9.2u {vdd*1} 9.2001u {vdd*0} 10.0u {vdd*0} 10.0001u {vdd*1} 10.8u {vdd*1} 10.8001u {vdd*0} 11.6u {vdd*0} 11.6001u {vdd*1})
vt3 t3s 0 pwl(0 {vdd*0} 6.0u {vdd*0} 6.0001u {vdd*1} 7.6u {vdd*1} 7.6001u {vdd*0} 8.4u {vdd*0} 8.4001u {vdd*1} 9.2u {vdd*1} 9.2001u {vdd*0} 10.0u {vdd*0} 10.0001u {vdd*1} 10.8u {vdd*1} 10.8001u {vdd*0} 11.6u {vdd*0} 11.6001u {vdd*1})
vt4 t4s 0 pwl(0 {vdd*0} 7.6u {vdd*0} 7.6001u {vdd*1} 9.2u {vdd*1} 9.2001u {vdd*0} 10.0u {vdd*0} 10.0001u {vdd*1} 10.8u {vdd*1} 10.8001u {vdd*0} 11.6u {vdd*0} 11.6001u {vdd*1})
vt5 t5s 0 pwl(0 {vdd*0} 9.2u {vdd*0} 9.2001u {vdd*1} 10.8u {vdd*1} 10.8001u {vdd*0} 11.6u {vdd*0} 11.6001u {vdd*1})
vt6 t6s 0 pwl(0 {vdd*0} 10.8u {vdd*0} 10.8001u {vdd*1})
