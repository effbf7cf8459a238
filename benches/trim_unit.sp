* trim unit mismatch: 155 mirrored units of the thermometer DAC and of the binary DAC before it, at tt

.param vddd=1.8
.param unit_na=55

* thermometer unit, W 1, L 20, four in series
.subckt stack d g s
xm1 d g m1 s sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 m1 g m2 s sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 m2 g m3 s sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 m3 g s s sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stack

* binary unit, W 2, L 8
.subckt single d g s
xm1 d g s s sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends single

* one unit with its drain held at the level of trimp
.subckt probe_stack g vss
vd d vss 0.3
xu d g vss stack
.ends probe_stack

.subckt probe_single g vss
vd d vss 0.3
xu d g vss single
.ends probe_single

.subckt group_stack g vss
xu1 g vss probe_stack
xu2 g vss probe_stack
xu3 g vss probe_stack
xu4 g vss probe_stack
xu5 g vss probe_stack
xu6 g vss probe_stack
xu7 g vss probe_stack
xu8 g vss probe_stack
xu9 g vss probe_stack
xu10 g vss probe_stack
xu11 g vss probe_stack
xu12 g vss probe_stack
xu13 g vss probe_stack
xu14 g vss probe_stack
xu15 g vss probe_stack
xu16 g vss probe_stack
xu17 g vss probe_stack
xu18 g vss probe_stack
xu19 g vss probe_stack
xu20 g vss probe_stack
xu21 g vss probe_stack
xu22 g vss probe_stack
xu23 g vss probe_stack
xu24 g vss probe_stack
xu25 g vss probe_stack
xu26 g vss probe_stack
xu27 g vss probe_stack
xu28 g vss probe_stack
xu29 g vss probe_stack
xu30 g vss probe_stack
xu31 g vss probe_stack
.ends group_stack

.subckt group_single g vss
xu1 g vss probe_single
xu2 g vss probe_single
xu3 g vss probe_single
xu4 g vss probe_single
xu5 g vss probe_single
xu6 g vss probe_single
xu7 g vss probe_single
xu8 g vss probe_single
xu9 g vss probe_single
xu10 g vss probe_single
xu11 g vss probe_single
xu12 g vss probe_single
xu13 g vss probe_single
xu14 g vss probe_single
xu15 g vss probe_single
xu16 g vss probe_single
xu17 g vss probe_single
xu18 g vss probe_single
xu19 g vss probe_single
xu20 g vss probe_single
xu21 g vss probe_single
xu22 g vss probe_single
xu23 g vss probe_single
xu24 g vss probe_single
xu25 g vss probe_single
xu26 g vss probe_single
xu27 g vss probe_single
xu28 g vss probe_single
xu29 g vss probe_single
xu30 g vss probe_single
xu31 g vss probe_single
.ends group_single

* references of eight units each, fed for the unit current
iref_stack 0 gs {8*unit_na*1n}
xr1 gs gs 0 stack
xr2 gs gs 0 stack
xr3 gs gs 0 stack
xr4 gs gs 0 stack
xr5 gs gs 0 stack
xr6 gs gs 0 stack
xr7 gs gs 0 stack
xr8 gs gs 0 stack
iref_single 0 gb {8*unit_na*1n}
xb1 gb gb 0 single
xb2 gb gb 0 single
xb3 gb gb 0 single
xb4 gb gb 0 single
xb5 gb gb 0 single
xb6 gb gb 0 single
xb7 gb gb 0 single
xb8 gb gb 0 single

* five arrays of 31 units of each kind
xstack1 gs 0 group_stack
xstack2 gs 0 group_stack
xstack3 gs 0 group_stack
xstack4 gs 0 group_stack
xstack5 gs 0 group_stack
xsingle1 gb 0 group_single
xsingle2 gb 0 group_single
xsingle3 gb 0 group_single
xsingle4 gb 0 group_single
xsingle5 gb 0 group_single

.control
op

* sigma of the unit current about the mean of its 155, in percent
foreach kind stack single
  let sum = 0
  let squares = 0
  let count = 0
  foreach array 1 2 3 4 5
    foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let current = -i(v.x{$kind}{$array}.xu{$unit}.vd)
      let sum = sum + current
      let squares = squares + current * current
      let count = count + 1
    end
  end
  let mean = sum / count
  let sigma = sqrt((squares / count - mean * mean) * count / (count - 1))
  let mean_na = mean * 1e9
  let sigma_pct = 100 * sigma / mean
  echo "units_$kind = $&count"
  echo "unit_{$kind}_na = $&mean_na"
  echo "unit_{$kind}_sigma_pct = $&sigma_pct"
end

print v(gs) v(gb)
.endc

.end
