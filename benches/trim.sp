* trim: firing charge by bisection at a few anchor codes and untrimmed, every code from its DC offset of dp - dn

.include $ROOT/netlist/channel.spice
.include $ROOT/benches/fixture.spice

.param vddd=1.8

* 1 searches every code as well, for the interpolation's check outside CI
.param trim_full=0
.csparam trim_full={trim_full}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

xdut vdda vddd 0 in hit ibias ith itrim vddd 0 0 0 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
+ sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 channel_core
chit hit 0 10f
ibias vbench ibias 10u
ith vbench ith {ith_ua*1u}
itrim vbench itrim dc {itrim_ua*1u}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel16 sel16 0 0
vsel17 sel17 0 0
vsel18 sel18 0 0
vsel19 sel19 0 0
vsel20 sel20 0 0
vsel21 sel21 0 0
vsel22 sel22 0 0
vsel23 sel23 0 0
vsel24 sel24 0 0
vsel25 sel25 0 0
vsel26 sel26 0 0
vsel27 sel27 0 0
vsel28 sel28 0 0
vsel29 sel29 0 0
vsel30 sel30 0 0
xdet in 0 detector leak=100n
xq in 0 mon charge q=1 t=50n

* the fixture's itrim as a voltage, so that the control block can restore it
vfixed fixed 0 {itrim_ua*1u}

.control
save v(xdut.xloops.dp) v(xdut.xloops.dn) v(vddd) v(hit) v(fixed)

* gain from the pulse height of 1 fC at code 0, for the searches' first estimates
tran 0.1n 200n 0 0.5n
let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
meas tran base find dpdn at=49n
meas tran peak max dpdn from=50n to=180n
let slope = peak - base
set slope = $&slope
echo "volts_per_fc" > trim_gain.txt
echo "$slope" >> trim_gain.txt
let half = v(vddd)[0] / 2
set level = $&half
let fixed = v(fixed)[0]
set fixed = $&fixed
let probe = 0.6 * fixed
set probe = $&probe
let high = v(vddd)[0]
set high = $&high
let full = trim_full
set full = $&full

* points in the order taken, the phase in the hundreds and the code below it:
* 2 the DC estimate of the range at 0.6 of the fixture's itrim, 3 searches at that estimate, which set the range, 4 the anchors at the
* range, 1 untrimmed, 5 every code at the range, 6 every code at the fixture's itrim
set points = ( 200 231 300 331 400 410 421 431 100 )
foreach phase 500 600
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let point = $phase + $code
    set points = ( $points $&point )
  end
end

echo "code baseline charge" > trim_anchors.txt
echo "code baseline" > trim_codes.txt
echo "code baseline" > trim_codes_fixed.txt
echo "point baseline charge transients" > trim_searches.txt
set runs = 0
foreach point $points
  let phase = floor($point / 100)
  let number = $point - 100 * phase
  set phase = $&phase
  set code = $&number

  if $phase = 1
    alter itrim dc = 0
  end
  if $phase = 2
    alter itrim dc = $probe
  end
  if $phase = 3
    alter itrim dc = $first_range
  end
  if $phase = 4
    alter itrim dc = $range
  end
  if $phase = 5
    alter itrim dc = $range
  end
  if $phase = 6
    alter itrim dc = $fixed
  end

  * the code's decode, the one place where a code reaches the DAC
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    if $code gt trim_rank_$unit
      alter vsel$unit dc = $high
    else
      alter vsel$unit dc = 0
    end
  end

  * DC offset
  option reltol=1e-6 vntol=1e-9 abstol=1e-15
  op
  let dpdn = v(xdut.xloops.dp) - v(xdut.xloops.dn)
  set baseline = $&dpdn
  if $phase = 5
    echo "$code $baseline" >> trim_codes.txt
  end
  if $phase = 6
    echo "$code $baseline" >> trim_codes_fixed.txt
  end

  * first estimate of the range, for 0.039 fC steps through the 1 fC gain
  if $point = 200
    set zero = $baseline
  end
  if $point = 231
    let first_range = $probe * 0.039 * 31 * $slope / abs($baseline - $zero)
    set first_range = $&first_range
  end

  * which points are searched, and the estimate that each search starts from; after codes 0 and 31 the
  * estimate is read off the straight line through them, because the 1 fC gain is steeper than the span's
  set search = 0
  if $phase = 1
    set search = 1
  end
  if $phase = 3
    set search = 1
  end
  if $phase = 4
    set search = 1
  end
  if $phase = 5
    set search = $full
  end
  if $search = 1
    if $point = 300
      let estimate = -($baseline) / $slope
      set width = 0.24
    end
    if $point = 331
      let estimate = $anchor0 + (($base0) - ($baseline)) / $slope
      set width = 0.06
    end
    if $point ge 400
      let estimate = $anchor0 + (($baseline) - ($base0)) * ($anchor31 - $anchor0) / (($base31) - ($base0))
      set width = 0.008
    end
    if $point lt 200
      let estimate = $anchor0 + (($baseline) - ($base0)) * ($anchor31 - $anchor0) / (($base31) - ($base0))
      set width = 0.008
    end
    let bottom = estimate - $width / 2
    let top = estimate + $width / 2
    set bottom = $&bottom
    set top = $&top
    set bottom_seen = 0
    set top_seen = 0
    set proven = 0
    set tries = 0

    * bisection to 0.00005 fC, in three rounds at most
    option reltol=1e-3 vntol=1e-6 abstol=1e-12
    repeat 3
      if $proven = 0
        repeat 14
          let open = ($top) - ($bottom)
          if open gt 0.00005
            let middle = ($bottom + $top) / 2
            set middle = $&middle
            let gain = $middle * 1e-6
            alter @g.xq.gq[gain] = $&gain
            tran 0.1n 200n 0 0.5n
            let tries = $tries + 1
            set tries = $&tries
            meas tran fired max v(hit) from=50n to=200n
            if fired gt $level
              set top = $middle
              set top_seen = 1
            else
              set bottom = $middle
              set bottom_seen = 1
            end
          end
        end

        * an end that no halving crossed is tried, and the bracket moves one width if it lies on the wrong side
        if $bottom_seen = 0
          let gain = $bottom * 1e-6
          alter @g.xq.gq[gain] = $&gain
          tran 0.1n 200n 0 0.5n
          let tries = $tries + 1
          set tries = $&tries
          meas tran fired max v(hit) from=50n to=200n
          if fired gt $level
            let lower = ($bottom) - $width
            set top = $bottom
            set top_seen = 1
            set bottom = $&lower
          else
            set bottom_seen = 1
          end
        end
        if $top_seen = 0
          let gain = $top * 1e-6
          alter @g.xq.gq[gain] = $&gain
          tran 0.1n 200n 0 0.5n
          let tries = $tries + 1
          set tries = $&tries
          meas tran fired max v(hit) from=50n to=200n
          if fired gt $level
            set top_seen = 1
          else
            let upper = ($top) + $width
            set bottom = $top
            set bottom_seen = 1
            set top = $&upper
          end
        end
        if $bottom_seen = 1
          if $top_seen = 1
            set proven = 1
          end
        end
      end
    end

    * a search that proved no bracket writes nan, which fails the figures
    set charge = nan
    if $proven = 1
      let firing = ($bottom + $top) / 2
      set charge = $&firing
    end
    let runs = $runs + $tries
    set runs = $&runs
    echo "$point $baseline $charge $tries" >> trim_searches.txt

    if $point = 300
      set anchor0 = $charge
      set base0 = $baseline
    end
    if $point = 331
      set anchor31 = $charge
      set base31 = $baseline
      let range = $first_range * 0.039 * 31 / abs($anchor31 - $anchor0)
      set range = $&range
      let itrim_ua = range * 1e6
      print itrim_ua
    end
    if $phase = 1
      echo "baseline charge" > trim_untrimmed.txt
      echo "$baseline $charge" >> trim_untrimmed.txt
    end
    if $phase = 4
      echo "$code $baseline $charge" >> trim_anchors.txt
    end
    if $phase = 5
      if $point = 500
        echo "code charge" > trim_bisected.txt
      end
      echo "$code $charge" >> trim_bisected.txt
    end
  end
end
let transients = $runs
print transients
.endc
.end
