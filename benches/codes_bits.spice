* codes bench trim bits
* Typed out by scripts/code_steps.py; do not edit by hand.
* codes 0,1,2,3,4,7,8,15,16,31,32,63,64,126,127 from 0,3.8,4.6,5.4,6.2,7.0,7.8,8.6,9.4,10.2,11.0,11.8,12.6,13.4,14.6 us
vt0 t0s 0 pwl(0 {vdd*0} 3.8u {vdd*0} 3.8001u {vdd*1} 4.6u {vdd*1} 4.6001u {vdd*0} 5.4u {vdd*0} 5.4001u {vdd*1} 6.2u {vdd*1} 6.2001u {vdd*0} 7.0u {vdd*0} 7.0001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0} 8.6u {vdd*0} 8.6001u {vdd*1} 9.4u {vdd*1} 9.4001u {vdd*0} 10.2u {vdd*0} 10.2001u {vdd*1} 11.0u {vdd*1} 11.0001u {vdd*0} 11.8u {vdd*0} 11.8001u {vdd*1} 12.6u {vdd*1} 12.6001u {vdd*0} 14.6u {vdd*0} 14.6001u {vdd*1})
vt1 t1s 0 pwl(0 {vdd*0} 4.6u {vdd*0} 4.6001u {vdd*1} 6.2u {vdd*1} 6.2001u {vdd*0} 7.0u {vdd*0} 7.0001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0} 8.6u {vdd*0} 8.6001u {vdd*1} 9.4u {vdd*1} 9.4001u {vdd*0} 10.2u {vdd*0} 10.2001u {vdd*1} 11.0u {vdd*1} 11.0001u {vdd*0} 11.8u {vdd*0} 11.8001u {vdd*1} 12.6u {vdd*1} 12.6001u {vdd*0} 13.4u {vdd*0} 13.4001u {vdd*1})
vt2 t2s 0 pwl(0 {vdd*0} 6.2u {vdd*0} 6.2001u {vdd*1} 7.8u {vdd*1} 7.8001u {vdd*0} 8.6u {vdd*0} 8.6001u {vdd*1} 9.4u {vdd*1} 9.4001u {vdd*0} 10.2u {vdd*0} 10.2001u {vdd*1} 11.0u {vdd*1} 11.0001u {vdd*0} 11.8u {vdd*0} 11.8001u {vdd*1} 12.6u {vdd*1} 12.6001u {vdd*0} 13.4u {vdd*0} 13.4001u {vdd*1})
vt3 t3s 0 pwl(0 {vdd*0} 7.8u {vdd*0} 7.8001u {vdd*1} 9.4u {vdd*1} 9.4001u {vdd*0} 10.2u {vdd*0} 10.2001u {vdd*1} 11.0u {vdd*1} 11.0001u {vdd*0} 11.8u {vdd*0} 11.8001u {vdd*1} 12.6u {vdd*1} 12.6001u {vdd*0} 13.4u {vdd*0} 13.4001u {vdd*1})
vt4 t4s 0 pwl(0 {vdd*0} 9.4u {vdd*0} 9.4001u {vdd*1} 11.0u {vdd*1} 11.0001u {vdd*0} 11.8u {vdd*0} 11.8001u {vdd*1} 12.6u {vdd*1} 12.6001u {vdd*0} 13.4u {vdd*0} 13.4001u {vdd*1})
vt5 t5s 0 pwl(0 {vdd*0} 11.0u {vdd*0} 11.0001u {vdd*1} 12.6u {vdd*1} 12.6001u {vdd*0} 13.4u {vdd*0} 13.4001u {vdd*1})
vt6 t6s 0 pwl(0 {vdd*0} 12.6u {vdd*0} 12.6001u {vdd*1})
