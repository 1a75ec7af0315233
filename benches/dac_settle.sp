Ilorel trim DAC settling after enable and after code steps

* bias cell from the reference, enabled at 0.1 us; the DAC's EN follows at 1.5 us, once pb and nb
* have settled, as the macro's latched enable does
vdd vdd 0 {vdd}
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
vbe bensrc 0 pwl(0 0 0.1u 0 0.1002u {vdd})
rbe bensrc ben 1k
xbias vdd 0 vref ben pb nb rdy ilorel_bias
cw_pb pb 0 15f
cw_nb nb 0 15f

* DAC on its own supply source, so that its current can be read
vdac vdac 0 {vdd}
ven ensrc 0 pwl(0 0 1.5u 0 1.5002u {vdd})
ren ensrc en 1k
xdac vdac 0 en pb nb t0 t1 t2 t3 t4 t5 t6 ic_add id_add i0_add ilorel_trim_dac

* trim code: code a until tstep1, b until tstep2, then c
.param code_a=64 code_b=64 code_c=64 tstep1=10u tstep2=10u
.param e=100p
vt0 t0s 0 pwl(0 {vdd*(code_a%2)} {tstep1} {vdd*(code_a%2)} {tstep1+e} {vdd*(code_b%2)} {tstep2} {vdd*(code_b%2)} {tstep2+e} {vdd*(code_c%2)})
vt1 t1s 0 pwl(0 {vdd*(floor(code_a/2)%2)} {tstep1} {vdd*(floor(code_a/2)%2)} {tstep1+e} {vdd*(floor(code_b/2)%2)} {tstep2} {vdd*(floor(code_b/2)%2)} {tstep2+e} {vdd*(floor(code_c/2)%2)})
vt2 t2s 0 pwl(0 {vdd*(floor(code_a/4)%2)} {tstep1} {vdd*(floor(code_a/4)%2)} {tstep1+e} {vdd*(floor(code_b/4)%2)} {tstep2} {vdd*(floor(code_b/4)%2)} {tstep2+e} {vdd*(floor(code_c/4)%2)})
vt3 t3s 0 pwl(0 {vdd*(floor(code_a/8)%2)} {tstep1} {vdd*(floor(code_a/8)%2)} {tstep1+e} {vdd*(floor(code_b/8)%2)} {tstep2} {vdd*(floor(code_b/8)%2)} {tstep2+e} {vdd*(floor(code_c/8)%2)})
vt4 t4s 0 pwl(0 {vdd*(floor(code_a/16)%2)} {tstep1} {vdd*(floor(code_a/16)%2)} {tstep1+e} {vdd*(floor(code_b/16)%2)} {tstep2} {vdd*(floor(code_b/16)%2)} {tstep2+e} {vdd*(floor(code_c/16)%2)})
vt5 t5s 0 pwl(0 {vdd*(floor(code_a/32)%2)} {tstep1} {vdd*(floor(code_a/32)%2)} {tstep1+e} {vdd*(floor(code_b/32)%2)} {tstep2} {vdd*(floor(code_b/32)%2)} {tstep2+e} {vdd*(floor(code_c/32)%2)})
vt6 t6s 0 pwl(0 {vdd*(floor(code_a/64)%2)} {tstep1} {vdd*(floor(code_a/64)%2)} {tstep1+e} {vdd*(floor(code_b/64)%2)} {tstep2} {vdd*(floor(code_b/64)%2)} {tstep2+e} {vdd*(floor(code_c/64)%2)})
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k

* outputs into the switches they meet in the macro, held at mid-compliance
* ic_add: the charge switch of the timing capacitor (on) into the ramp at 0.5 V
xsic vcs 0 ic_add vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vic vcs 0 0.5
* id_add: the discharge switch (on) from the ramp at 0.5 V
xsid vds vdd id_add 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vid vds 0 0.5
* i0_add: one switch of the trigger's I0 pair (on) into its comparison node at 0.2 V
xsi0 vzs 0 i0_add i0_add sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vi0 vzs 0 0.2

.control
save i(vic) i(vid) i(vi0) i(vdac) v(xdac.ln)

* figures kept across analyses live in the constant plot
let worst_en = 0
let s_up = 0
let s_down = 0
let s_carry = 0
let s_max = 0

* enable at four codes: error 1 us after EN, in % of the final current or of 8 LSB where that is
* larger; supply current at code 64; off current before EN
foreach c 64 8 0 127
  alterparam code_a=$c
  alterparam code_b=$c
  alterparam code_c=$c
  reset
  tran 1n 4.5u 0 2n
  meas tran off_avg avg i(vdac) from=1.0u to=1.45u
  meas tran idd_avg avg i(vdac) from=4.2u to=4.5u
  meas tran icfin avg i(vic) from=4.2u to=4.5u
  meas tran idfin avg i(vid) from=4.2u to=4.5u
  meas tran i0fin avg i(vi0) from=4.2u to=4.5u
  meas tran ic1 find i(vic) at=2.5u
  meas tran id1 find i(vid) at=2.5u
  meas tran i01 find i(vi0) at=2.5u
  let e_en = 100*abs(ic1 - icfin)/max(abs(icfin), 160n)
  let e = 100*abs(id1 - idfin)/max(abs(idfin), 480n)
  if e gt e_en
    let e_en = e
  end
  let e = 100*abs(i01 - i0fin)/max(abs(i0fin), 320n)
  if e gt e_en
    let e_en = e
  end
  if e_en gt worst_en
    let worst_en = e_en
  end
  let idd = -idd_avg*1e6
  let ioff = -off_avg*1e9
  echo "code $c"
  echo "en_err_pct = $&e_en"
  echo "off_na = $&ioff"
  if $c = 64
    echo "idd_ua = $&idd"
  end
end
echo "en_err_max_pct = $&worst_en"

* code steps 0 to 127 and 127 to 0, then 63 to 64: error 0.35 us after each step, in % of the
* output's full-scale current, or of its final current where that is larger
alterparam code_a=0
alterparam code_b=127
alterparam code_c=0
alterparam tstep1=3u
alterparam tstep2=4.5u
reset
tran 1n 6u 0 2n
meas tran ic_fs avg i(vic) from=4.2u to=4.5u
meas tran id_fs avg i(vid) from=4.2u to=4.5u
meas tran i0_fs avg i(vi0) from=5.7u to=6u
meas tran ic_lo avg i(vic) from=5.7u to=6u
meas tran id_lo avg i(vid) from=5.7u to=6u
meas tran i0_lo avg i(vi0) from=4.2u to=4.5u
meas tran ic_a find i(vic) at=3.35u
meas tran id_a find i(vid) at=3.35u
meas tran i0_a find i(vi0) at=3.35u
meas tran ic_b find i(vic) at=4.85u
meas tran id_b find i(vid) at=4.85u
meas tran i0_b find i(vi0) at=4.85u
let s = 100*abs(ic_a - ic_fs)/abs(ic_fs)
let s_up = s
let s = 100*abs(id_a - id_fs)/abs(id_fs)
if s gt s_up
  let s_up = s
end
let s = 100*abs(i0_a - i0_lo)/abs(i0_fs)
if s gt s_up
  let s_up = s
end
let s = 100*abs(ic_b - ic_lo)/abs(ic_fs)
let s_down = s
let s = 100*abs(id_b - id_lo)/abs(id_fs)
if s gt s_down
  let s_down = s
end
let s = 100*abs(i0_b - i0_fs)/abs(i0_fs)
if s gt s_down
  let s_down = s
end
echo "step_up_err_pct = $&s_up"
echo "step_down_err_pct = $&s_down"

alterparam code_a=63
alterparam code_b=64
alterparam code_c=64
alterparam tstep1=3u
alterparam tstep2=10u
reset
tran 1n 4.5u 0 2n
meas tran icf avg i(vic) from=4.2u to=4.5u
meas tran idf avg i(vid) from=4.2u to=4.5u
meas tran i0f avg i(vi0) from=4.2u to=4.5u
meas tran ic_c find i(vic) at=3.35u
meas tran id_c find i(vid) at=3.35u
meas tran i0_c find i(vi0) at=3.35u
let s = 100*abs(ic_c/icf - 1)
let s_carry = s
let s = 100*abs(id_c/idf - 1)
if s gt s_carry
  let s_carry = s
end
let s = 100*abs(i0_c/i0f - 1)
if s gt s_carry
  let s_carry = s
end
echo "step_carry_err_pct = $&s_carry"
let s_max = s_up
if s_down gt s_max
  let s_max = s_down
end
if s_carry gt s_max
  let s_max = s_carry
end
echo "step_err_max_pct = $&s_max"
.endc
.end
