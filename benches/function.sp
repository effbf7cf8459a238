* function: power-on, wake-up and six test charges through the whole channel

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

* supplies from 0 V
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* bench bias, ramped with the supply
ibias vdda ibias pwl(0 0 1u 10u)
ith vdda ith pwl(0 0 1u {ith_ua*1u})
itrim vdda itrim pwl(0 0 1u {itrim_ua*1u})

* trim at mid code 16
vt4 trim4 0 {vddd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* clock from 1.2 us, reset released at 1.5 us, enable at 2 us
xclk clk 0 logic_source high={vddd} delay=1.2u period=25n width=11.5n
xrst rst_n 0 logic_source high={vddd} delay=1.5u period=1 width=1
xen en 0 logic_source high={vddd} delay=2u period=1 width=1

xdet in 0 detector leak=100n
xdut vdda vddd 0 in hit ibias ith itrim trim4 trim3 trim2 trim1 trim0 clk rst_n en ready channel
chit hit 0 10f
cready ready 0 10f

* 0.3, 2, 0.3, 4, 0.3 and 10 fC every 250 ns, peak current 0.2 uA per fC
* the charges lie between ready (due 1.5 us after en) and 2.8 us after en, inside the 3 us in which the channel must wake
vq mon 0 pwl(0 0 3.55u 0 3.551u 0.06 3.56u 0 3.8u 0 3.801u 0.4 3.81u 0 4.05u 0 4.051u 0.06 4.06u 0
+ 4.3u 0 4.301u 0.8 4.31u 0 4.55u 0 4.551u 0.06 4.56u 0 4.8u 0 4.801u 2 4.81u 0)
gq in 0 mon 0 1u

.control
save v(hit) v(ready) v(mon) v(en)
tran 0.2n 5.05u 0 2n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(hit) v(ready) v(mon) v(en)
.endc
.end
