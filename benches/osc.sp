osc bench placeholder
vdd vdd 0 {vdd}
ven en 0 {vdd}
vin trip 0 pulse(0 {vdd} 1n 100p 100p 24n 50n)
xbuf vdd 0 trip en clk ilorel_outbuf
cl clk 0 50f
.control
tran 10p 200n
meas tran f_mhz trig v(clk) val=0.6 rise=1 targ v(clk) val=0.6 rise=2
let f = 1e-6/f_mhz
echo "f_mhz = $&f"
.endc
.end
