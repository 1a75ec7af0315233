Ilorel trim DAC operating points with EN high and low at selected codes

* bias cell from the reference, enabled
vdd vdd 0 {vdd}
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
vbe bensrc 0 {vdd}
rbe bensrc ben 1k
xbias vdd 0 vref ben pb nb rdy ilorel_bias
cw_pb pb 0 15f
cw_nb nb 0 15f

* DAC on its own supply source; EN and code from bench sources
.param code=0 enable=1
vdac vdac 0 {vdd}
ven ensrc 0 {vdd*enable}
ren ensrc en 1k
xdac vdac 0 en pb nb t0 t1 t2 t3 t4 t5 t6 ic_add id_add i0_add ilorel_trim_dac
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

* outputs into the switches they meet in the macro, held at mid-compliance
xsic vcs 0 ic_add vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vic vcs 0 0.5
xsid vds vdd id_add 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vid vds 0 0.5
xsi0 vzs 0 i0_add i0_add sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vi0 vzs 0 0.2

.control
* figures kept across analyses live in the constant plot
let worst_code = 0
let worst_off = 0

* EN high: each output against its code, in % of its full scale
* (two units stand in each sum, so the ideal outputs are code + 2 and 129 - code units)
foreach c 0 1 15 16 63 64 120 126 127
  alterparam code=$c
  alterparam enable=1
  reset
  op
  let ic_fs = 20n*129
  let id_fs = 60n*129
  let i0_fs = 40n*129
  let eic = 100*abs(i(vic) - 20n*($c + 2))/ic_fs
  let eid = 100*abs(-i(vid) - 60n*($c + 2))/id_fs
  let ei0 = 100*abs(i(vi0) - 40n*(129 - $c))/i0_fs
  let e = max(eic, max(eid, ei0))
  echo "code $c: ic $&eic id $&eid i0 $&ei0 % of full scale"
  if e gt worst_code
    let worst_code = e
  end
end
echo "code_err_max_pct = $&worst_code"

* EN low: supply current of the DAC with the bias running
foreach c 0 64 127
  alterparam code=$c
  alterparam enable=0
  reset
  op
  let ioff = -i(vdac)*1e9
  echo "code $c: off current $&ioff nA"
  if ioff gt worst_off
    let worst_off = ioff
  end
end
echo "off_na_max = $&worst_off"
.endc
.end
