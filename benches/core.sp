* oscillator core with bench biasing
* bench bias: unit diodes fed from ideal 2.5 uA sources, DAC currents at code 64 from ideal sources
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 20n 0 20.2n {vdd})
ren en0 en 1k
ipb pb 0 2.5u
xdp pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
inb vdd nb 2.5u
xdn nb nb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
iic vdd ic_add 1.28u
iid id_add 0 3.84u
ii0 vdd i0_add 2.52u
xtcap vdd 0 en pb nb ic_add id_add up dn vcap ilorel_tcap
xschmitt vdd 0 en pb nb vcap i0_add up dn ilorel_schmitt
xoutbuf vdd 0 up en clk ilorel_outbuf
cw_vcap vcap 0 10f
xload clk 0 vdd vdd x_buf8
cl clk 0 50f
.subckt x_buf8 a vss vdd vb
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.control
tran 0.1n 1.2u
meas tran tr1 when v(clk)=0.6 rise=5
meas tran tr2 when v(clk)=0.6 rise=10
meas tran tf1 when v(clk)=0.6 fall=5
let per = (tr2-tr1)/5
let f = 1/per
let duty = 100*(tf1-tr1)/per
echo "f_mhz_core = $&f"
meas tran vmax max v(vcap) from=600n to=1.2u
meas tran vmin min v(vcap) from=600n to=1.2u
meas tran vx avg v(xschmitt.x) from=600n to=1.2u
meas tran vy avg v(xschmitt.y) from=600n to=1.2u
meas tran vb avg v(xschmitt.vb) from=600n to=1.2u
echo "duty_core = $&duty"
wrdata /tmp/core_wave.txt v(vcap) v(xschmitt.cmp) v(up) v(xschmitt.x) v(i0_add) v(xschmitt.a) v(xschmitt.b) v(xschmitt.c) v(xschmitt.cc)
.endc
.end
