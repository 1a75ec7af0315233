* Schmitt trigger thresholds, edge delays and their change over supply and temperature
* A slow triangle on vcap gives the static thresholds. A fast one at the oscillator's own slope
* gives each edge's delay, timed from vcap crossing its static threshold, so the input stage's
* lag is part of it. Every corner trims to 20 MHz with the same voltage swing (I0*Rin scales as
* VREF*Rin/R), so the slope at the trimmed code is about the same at every corner:
* 9.75 mV/ns, the slope at code 64 at typical (20 uA into 2.14 pF, less the current into Rin).
* The deck runs its own point, then 1.2 V and 27 C and the four extremes of supply and
* temperature, and prints the largest change of the delay sum from its value at 1.2 V and 27 C.
vsup vdd 0 {vdd}
* EN rises at 0.1 us, so every run starts from the rest state, whose operating point converges
venr enr 0 pwl(0 0 0.1u 0 0.11u 1)
ben en 0 v = v(vdd)*v(enr)
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
xbias vdd 0 vref en pb nb rdy ilorel_bias
xdac vdd 0 en pb nb 0 0 0 0 0 0 vdd ic_add id_add i0_add ilorel_trim_dac
* slow triangle from 1.5 to 4.5 us (0.4 mV/ns), after the bias and the DAC have settled,
* then the fast one at 9.75 mV/ns
vramp vr 0 pwl(0 0.25 1.5u 0.25 3u 0.85 4.5u 0.25 4.8u 0.25 4.8615u 0.85 4.885u 0.85 4.9465u 0.25 4.97u 0.25)
vmeas vr vcap 0
* the cell's own supply current
vidd vdd vdds 0
xschmitt vdds 0 en pb nb vcap i0_add up dn ilorel_schmitt
xtcap vdd 0 en pb nb ic_add id_add up dn vload ilorel_tcap
vload vload 0 0.45

.control
save v(vr) i(vmeas) i(vidd) v(up) v(dn)
let vlist = vector(6)
let tlist = vector(6)
let slist = vector(6)
let vlist[1] = 1.2
let tlist[1] = 27
let vlist[2] = 1.08
let tlist[2] = 0
let vlist[3] = 1.08
let tlist[3] = 85
let vlist[4] = 1.32
let tlist[4] = 0
let vlist[5] = 1.32
let tlist[5] = 85
let vlist[0] = @vsup[dc]
let tlist[0] = $temp
let k = 0
while k lt 6
  let vk = vlist[k]
  let tk = tlist[k]
  let same = (abs(vk - vlist[0]) lt 1m)*(abs(tk - tlist[0]) lt 0.5)
  if k gt 0
    if same gt 0
      * the deck's own point: reuse its delay sum
      let slist[k] = slist[0]
      let k = k + 1
      continue
    end
    alter vsup dc = $&vk
    option temp = $&tk
  end
  tran 0.1n 4.97u

  * static thresholds
  meas tran tsa when v(dn)=0.6 rise=1 from=1.5u to=4.5u
  meas tran tsb when v(up)=0.6 rise=1 from=3u to=4.5u
  * the edge itself kicks x, so the current is read 20 and 220 ns before it and extrapolated
  let ta1 = tsa - 20n
  let ta2 = tsa - 220n
  let tb1 = tsb - 20n
  let tb2 = tsb - 220n
  meas tran ia1 find i(vmeas) at=$&ta1
  meas tran ia2 find i(vmeas) at=$&ta2
  meas tran ib1 find i(vmeas) at=$&tb1
  meas tran ib2 find i(vmeas) at=$&tb2
  let ila = ia1 + (ia1 - ia2)*0.1
  let ilb = ib1 + (ib1 - ib2)*0.1
  meas tran vla find v(vr) at=tsa
  meas tran vlb find v(vr) at=tsb

  * delay of each edge from vcap crossing its static threshold
  meas tran tx1 when v(vr)=vla rise=1 from=4.8u
  meas tran ty1 when v(dn)=0.6 rise=1 from=4.8u
  meas tran tx2 when v(vr)=vlb fall=1 from=4.885u
  meas tran ty2 when v(up)=0.6 rise=1 from=4.885u
  let sum_k = (ty1 - tx1 + ty2 - tx2)*1e9
  let slist[k] = sum_k

  if k eq 0
    let il2h_ua = ila*1e6
    let ih2l_ua = ilb*1e6
    let td_dn_ns = (ty1 - tx1)*1e9
    let td_up_ns = (ty2 - tx2)*1e9
    let sum_td_ns = sum_k
    echo "il2h_ua = $&il2h_ua"
    echo "ih2l_ua = $&ih2l_ua"
    echo "td_dn_ns = $&td_dn_ns"
    echo "td_up_ns = $&td_up_ns"
    echo "sum_td_ns = $&sum_td_ns"
    * supply current at mid-swing in each phase, averaged as at 50 % duty
    meas tran ich find i(vidd) when v(vr)=0.52 rise=1 from=1.5u to=3u
    meas tran idc find i(vidd) when v(vr)=0.52 fall=1 from=3u to=4.5u
    let idd_ua = (ich + idc)*0.5e6
    echo "idd_ua = $&idd_ua"
  else
    let il2h_k = ila*1e6
    let ih2l_k = ilb*1e6
    echo "point $&vk V $&tk C: il2h $&il2h_k uA, ih2l $&ih2l_k uA, sum_td $&sum_k ns"
  end
  let k = k + 1
end

* change of the delay sum over the extremes
let dmax = 0
let k = 2
while k lt 6
  let dk = abs(slist[k] - slist[1])
  if dk gt dmax
    let dmax = dk
  end
  let k = k + 1
end
let dsum_td_max_ns = dmax
echo "dsum_td_max_ns = $&dsum_td_max_ns"
.endc
.end
