Ilorel trim DAC settling after enable

* bench bias on its own supply: unit diodes fed from ideal 2.5 uA sources
vbias vb 0 {vdd}
ipb pb 0 2.5u
xdp pb pb vb vb sg13_lv_pmos w=4u l=2u ng=1 m=1
inb vb nb 2.5u
xdn nb nb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* DAC supply; enable at 0.2 us through 1 kohm with a 200 ps edge
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 0.2u 0 0.2002u {vdd})
ren en0 en 1k

* trim code from bench sources
.param code=64
vt0 t0s 0 {vdd*(code%2)}
vt1 t1s 0 {vdd*(floor(code/2)%2)}
vt2 t2s 0 {vdd*(floor(code/4)%2)}
vt3 t3s 0 {vdd*(floor(code/8)%2)}
vt4 t4s 0 {vdd*(floor(code/16)%2)}
vt5 t5s 0 {vdd*(floor(code/32)%2)}
vt6 t6s 0 {vdd*(floor(code/64)%2)}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k

* outputs into mid-range sources
* The series resistors keep charge noise of the output nodes out of the source currents;
* measured directly at the node, the currents of a few 100 nA read several percent off.
vic icv 0 0.6
ric icv ic_add 50k
vid idv 0 0.45
rid idv id_add 20k
vi0 i0v 0 0.55
ri0 i0v i0_add 20k

xdac vdd 0 en pb nb t0 t1 t2 t3 t4 t5 t6 ic_add id_add i0_add ilorel_trim_dac

.control
foreach c 64 8
  alterparam code=$c
  reset
  tran 1n 2.5u 0 2n

  * take the final values over the last 0.3 us
  meas tran icfin avg i(vic) from=2.2u to=2.5u
  meas tran idfin avg i(vid) from=2.2u to=2.5u
  meas tran i0fin avg i(vi0) from=2.2u to=2.5u
  meas tran iddavg avg i(vdd) from=2.2u to=2.5u

  * find the last time each output is 1% away from its final value
  let eic = abs(i(vic)/icfin - 1)
  let eid = abs(i(vid)/idfin - 1)
  let ei0 = abs(i(vi0)/i0fin - 1)
  meas tran tic when eic=0.01 fall=last
  meas tran tid when eid=0.01 fall=last
  meas tran ti0 when ei0=0.01 fall=last

  let tlast = tic
  if tid > tlast
    let tlast = tid
  end
  if ti0 > tlast
    let tlast = ti0
  end
  let settle = (tlast - 0.2u)*1e9
  let idd = -iddavg*1e6
  echo "code $c"
  echo "settle_ns = $&settle"
  echo "idd_ua = $&idd"
end
.endc
.end
