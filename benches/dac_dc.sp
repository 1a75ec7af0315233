Ilorel trim DAC transfer over all codes, and output compliance

* bias cell from the reference, enabled at 0.1 us; the DAC's EN follows at 0.6 us, once pb and nb
* have settled, so that code 0 is read 1.2 us after EN
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
vbe bensrc 0 pwl(0 0 0.1u 0 0.1002u {vdd})
rbe bensrc ben 1k
xbias vdd 0 vref ben pb nb rdy ilorel_bias
cw_pb pb 0 15f
cw_nb nb 0 15f

* DAC supply; enable at 0.6 us through 1 kohm with a 200 ps edge
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 0.6u 0 0.6002u {vdd})
ren en0 en 1k

* code counter from 1.5 us on: bit k toggles every 2^k steps of 0.4 us
* (bl, bh) = (0, 1) counts 0 to 127; (1, 1) holds 127 and (0, 0) holds 0
.param tstep=0.4u tzero=1.5u bl=0 bh=1
vb0 b0 0 pulse({vdd*bl} {vdd*bh} {tzero+tstep} 100p 100p {tstep-100p} {2*tstep})
vb1 b1 0 pulse({vdd*bl} {vdd*bh} {tzero+2*tstep} 100p 100p {2*tstep-100p} {4*tstep})
vb2 b2 0 pulse({vdd*bl} {vdd*bh} {tzero+4*tstep} 100p 100p {4*tstep-100p} {8*tstep})
vb3 b3 0 pulse({vdd*bl} {vdd*bh} {tzero+8*tstep} 100p 100p {8*tstep-100p} {16*tstep})
vb4 b4 0 pulse({vdd*bl} {vdd*bh} {tzero+16*tstep} 100p 100p {16*tstep-100p} {32*tstep})
vb5 b5 0 pulse({vdd*bl} {vdd*bh} {tzero+32*tstep} 100p 100p {32*tstep-100p} {64*tstep})
vb6 b6 0 pulse({vdd*bl} {vdd*bh} {tzero+64*tstep} 100p 100p {64*tstep-100p} {128*tstep})
rt0 b0 t0 1k
rt1 b1 t1 1k
rt2 b2 t2 1k
rt3 b3 t3 1k
rt4 b4 t4 1k
rt5 b5 t5 1k
rt6 b6 t6 1k

* outputs into sources at mid-range, stepped to the range ends for compliance
* The 10 kohm resistors keep charge noise of the output nodes out of the source currents.
* The compliance levels include their drop, so the nodes reach the range ends.
.param icl=0.6 ich=0.6 idl=0.45 idh=0.45 i0l=0.55 i0h=0.55
vic icv 0 pwl(0 {icl} 3u {icl} 3.001u {ich})
ric icv ic_add 10k
vid idv 0 pwl(0 {idl} 3u {idl} 3.001u {idh})
rid idv id_add 10k
vi0 i0v 0 pwl(0 {i0l} 3u {i0l} 3.001u {i0h})
ri0 i0v i0_add 10k

xdac vdd 0 en pb nb t0 t1 t2 t3 t4 t5 t6 ic_add id_add i0_add ilorel_trim_dac

.control
* run every code for 0.4 us and average its last 90 ns
tran 1n 52.8u 0 2n
linearize i(vic) i(vid) i(vi0)
let icw = i(vic)*1e9
let idw = -i(vid)*1e9
let i0w = i(vi0)*1e9
let icn = vector(128)
let idn = vector(128)
let i0n = vector(128)
let k = 0
while k < 128
  let ia = 1800 + k*400
  let ib = ia + 89
  let icn[k] = mean(icw[ia,ib])
  let idn[k] = mean(idw[ia,ib])
  let i0n[k] = mean(i0w[ia,ib])
  let k = k + 1
end

* end points
let a = icn[0]
echo "ic_na_0 = $&a"
let a = icn[127]
echo "ic_na_127 = $&a"
let a = idn[0]
echo "id_na_0 = $&a"
let a = idn[127]
echo "id_na_127 = $&a"
let a = i0n[0]
echo "i0_na_0 = $&a"
let a = i0n[127]
echo "i0_na_127 = $&a"

* steps in LSB of each output: largest step and largest step error
let lic = (icn[127] - icn[0])/127
let lid = (idn[127] - idn[0])/127
let li0 = (i0n[0] - i0n[127])/127
echo "ic_lsb_na = $&lic"
echo "id_lsb_na = $&lid"
echo "i0_lsb_na = $&li0"
let smic = 0
let smid = 0
let smi0 = 0
let dmic = 0
let dmid = 0
let dmi0 = 0
let kic = 0
let kid = 0
let ki0 = 0
let k = 1
while k < 128
  let sic = (icn[k] - icn[k-1])/lic
  let sid = (idn[k] - idn[k-1])/lid
  let si0 = (i0n[k-1] - i0n[k])/li0
  if sic > smic
    let smic = sic
    let kic = k
  end
  if sid > smid
    let smid = sid
    let kid = k
  end
  if si0 > smi0
    let smi0 = si0
    let ki0 = k
  end
  if abs(sic - 1) > dmic
    let dmic = abs(sic - 1)
  end
  if abs(sid - 1) > dmid
    let dmid = abs(sid - 1)
  end
  if abs(si0 - 1) > dmi0
    let dmi0 = abs(si0 - 1)
  end
  let k = k + 1
end
echo "step_lsb_max = $&smic"
echo "step_lsb_max = $&smid"
echo "step_lsb_max = $&smi0"
echo "largest steps end at codes $&kic (ic_add), $&kid (id_add), $&ki0 (i0_add)"
echo "dnl_lsb_max = $&dmic"
echo "dnl_lsb_max = $&dmid"
echo "dnl_lsb_max = $&dmi0"

* compliance at code 127 for ic_add and id_add (0.3 to 0.8 V at the node; ic_add's node sits
* above its source, id_add's below)
alterparam bl = 1
alterparam bh = 1
alterparam icl = 0.272
alterparam ich = 0.772
alterparam idl = 0.376
alterparam idh = 0.876
reset
tran 1n 4.5u 0 2n
meas tran icla avg i(vic) from=2.6u to=3u
meas tran icha avg i(vic) from=4.1u to=4.5u
meas tran idla avg i(vid) from=2.6u to=3u
meas tran idha avg i(vid) from=4.1u to=4.5u
let cic = 200*abs(icha - icla)/abs(icha + icla)
let cid = 200*abs(idha - idla)/abs(idha + idla)
echo "compliance_pct = $&cic"
echo "compliance_pct = $&cid"

* compliance at code 0 for i0_add (0.3 to 0.65 V at the node)
alterparam bl = 0
alterparam bh = 0
alterparam icl = 0.6
alterparam ich = 0.6
alterparam idl = 0.45
alterparam idh = 0.45
alterparam i0l = 0.249
alterparam i0h = 0.599
reset
tran 1n 4.5u 0 2n
meas tran i0la avg i(vi0) from=2.6u to=3u
meas tran i0ha avg i(vi0) from=4.1u to=4.5u
let ci0 = 200*abs(i0ha - i0la)/abs(i0ha + i0la)
echo "compliance_pct = $&ci0"
.endc
.end
