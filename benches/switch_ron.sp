* switch_ron.sp    on-resistance of the DAC switches in the bridge

* ----------------------------------------------------------------------------
* Bridge at its operating point
* ----------------------------------------------------------------------------
* X and Y are held at VT/2, as the first integrator holds them. Gates are
* driven to the rails through the driver's output resistance.
Vdd   vdd  0  {vdd}
Xcore vdd 0 x y ts0 ts1 ts2 s1 s2 s3 s4 j1 j2 j3 j4 vt bridge_core
Ex    xf 0 vt 0 0.5
Vx    xf x 0
Ey    yf 0 vt 0 0.5
Vy    yf y 0

* trim code 4: segment 2 in, segments 0 and 1 shorted
Vts0 ts0d 0 {vdd}
Vts1 ts1d 0 {vdd}
Vts2 ts2d 0 0
Rts0 ts0d ts0 1k
Rts1 ts1d ts1 1k
Rts2 ts2d ts2 1k

Vsel sd 0 {vdd}
Vjoin jd 0 0
Rs1 sd s1 1k
Rs2 sd s2 1k
Rs3 sd s3 1k
Rs4 sd s4 1k
Rj1 jd j1 1k
Rj2 jd j2 1k
Rj3 jd j3 1k
Rj4 jd j4 1k

* ----------------------------------------------------------------------------
* Drops across each switch and its unit
* ----------------------------------------------------------------------------
* The same current flows through a switch and its unit, so the ratio of the
* two drops is Ron / Ru.
.control
op
let vt = v(vt)
echo "dac_voltages select" > switch_nodes.txt
foreach tap 1 2 3 4
  let sa = v(xcore.da$tap) - v(x)
  let ua = vt - v(xcore.da$tap)
  let sb = v(y) - v(xcore.db$tap)
  let ub = v(xcore.db$tap)
  echo "select_a$tap $&sa $&ua" >> switch_nodes.txt
  echo "select_b$tap $&sb $&ub" >> switch_nodes.txt
end
let supply = v(vdd)
alter vsel dc=0
alter vjoin dc=$&supply
op
let vt = v(vt)
foreach tap 1 2 3 4
  let sj = v(xcore.da$tap) - v(xcore.db$tap)
  let uj = vt - v(xcore.da$tap)
  echo "join_$tap $&sj $&uj" >> switch_nodes.txt
end
quit
.endc
.end
