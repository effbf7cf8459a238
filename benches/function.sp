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

* 0.3, 2, 0.3, 4, 0.3 and 10 fC from 6 us after en, peak current 0.2 uA per fC
vq mon 0 pwl(0 0 8u 0 8.001u 0.06 8.01u 0 8.8u 0 8.801u 0.4 8.81u 0 9.6u 0 9.601u 0.06 9.61u 0
+ 10.4u 0 10.401u 0.8 10.41u 0 11.2u 0 11.201u 0.06 11.21u 0 12u 0 12.001u 2 12.01u 0)
gq in 0 mon 0 1u

.control
save v(hit) v(ready) v(mon) v(en)
tran 0.2n 12.6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(hit) v(ready) v(mon) v(en)
.endc
.end
