MIS probe sg13g2_a21oi_1 A1 and A2 falling together
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27

.param vdd=1.2
.param slew=18.6p
.param load=1f
.param skew=0
.param a2final=0
.param tstart=0.2n
.param ramp={slew/0.6}

* set supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* drive straight ramps, 20-80 % time equal to slew
Va1 a1 0 pwl(0 {vdd} {tstart} {vdd} {tstart+ramp} 0)
Va2 a2 0 pwl(0 {vdd} {tstart+skew} {vdd} {tstart+skew+ramp} {a2final})
Vb1 b1 0 0

* place the gate and its load
Xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
Cload y 0 {load}

.control
set num_threads=1
set slews = ( 1.86e-11 2.5074e-9 )
set slewtags = ( s18p6 s2n51 )
set loads = ( 1e-15 23.4e-15 )
set loadtags = ( c1f c23f4 )

* A2 held high, A2 with A1, A2 3 ns behind A1
set modes = ( single joint lead )
set skews = ( 0 0 3e-9 )
set finals = ( 1.2 0 0 )

let i = 1
while i <= 2
  let j = 1
  while j <= 2
    let k = 1
    while k <= 3
      set tag = $modes[$&k]_$slewtags[$&i]_$loadtags[$&j]

      * set the case, models stay loaded
      alterparam slew = $slews[$&i]
      alterparam load = $loads[$&j]
      alterparam skew = $skews[$&k]
      alterparam a2final = $finals[$&k]
      reset

      * run to 2 ns past the last ramp
      let tstop = 0.2e-9 + $skews[$&k] + $slews[$&i]/0.6 + 2e-9
      tran 0.5p $&tstop 0 0.5p

      * measure from A1, the earlier input
      meas tran tin when v(a1)=0.6 fall=1
      meas tran tout when v(y)=0.6 rise=1
      meas tran t20 when v(a1)=0.96 fall=1
      meas tran t80 when v(a1)=0.24 fall=1
      let tpd = tout - tin
      let slewin = t80 - t20
      echo "slewin_$tag = $&slewin"
      echo "tpd_$tag = $&tpd"
      if k = 1
        set single = $&tpd
      else
        let ratio = tpd / $single
        echo "ratio_$tag = $&ratio"
      end

      destroy all
      let k = k + 1
    end
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
