* tran: 10 kHz triangle and edge delay against the ramp trip points

* ngspice gives up on a time point after itl4 newton iterations (at least 100) and retries shorter steps
* from the unconverged iterate, which failed down to 4e-19 s at switching events with R and C extracted; the
* 1 Tohm rshunt from every node to ground let the IHP hyst run at ff, 27 C, 3.135 V converge where it had failed
.option method=gear reltol=1e-4 gminsteps=0 srcsteps=0 itl1=1000 itl4=1000 rshunt=1e12

vsupply vdd 0 {vdd}

* ramp pair for the dc reference
* each ramp runs at 3.3 V/ms, 1 mV a time step, through a window 150 mV past both limits of its trip point
* (VH 1.75 to 2.4 V rising, VL 1.55 to 0.9 V falling), and in 20 us from its rail to the window and on
vup inup 0 pwl(0 0 20u 1.6 308u 2.55 328u {vdd})
xup inup outup vdd 0 schmitt
cup outup 0 100f
vdown indown 0 pwl(0 {vdd} 20u 1.7 308u 0.75 328u 0)
xdown indown outdown vdd 0 schmitt
cdown outdown 0 100f

* 1 ns edges rail to rail, then a 10 khz triangle
* the edges come first because meas keeps only seven digits of a time
vsignal insig 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 5u 0 55u {vdd} 105u 0)
xsignal insig outsig vdd 0 schmitt
csignal outsig 0 100f

.nodeset v(xup.a)=0 v(xup.m)={vdd} v(outup)=0
.nodeset v(xdown.a)={vdd} v(xdown.m)=0 v(outdown)={vdd}
.nodeset v(xsignal.a)=0 v(xsignal.m)={vdd} v(outsig)=0

.control
* a newton step at a switching event can land on a spurious solution tens of volts off the rails, where the
* kit's res_xhigh_po turns negative (DR13). A node more than 1 V past a rail is such a step, since the drain
* junctions hold m and out within a diode drop of the rails; each transient then runs again with trtol=1,
* and then with backward euler as well
set clean = 0
foreach attempt 1 2 3
  if $clean = 0
    if $attempt = 1
      option trtol=7 maxord=2
    end
    if $attempt = 2
      option trtol=1 maxord=2
    end
    if $attempt = 3
      option trtol=1 maxord=1
    end
    tran 0.3u 328u 0 0.3u
    set clean = 1
    let top = v(vdd)[0] + 1
    foreach node xup.a xup.m outup xdown.a xdown.m outdown
      let peak = vecmax(v($node))
      let floor = vecmin(v($node))
      if (peak > top) | (floor < -1)
        echo ramp pair attempt $attempt: node $node leaves the rails, $&floor to $&peak V
        set clean = 0
      end
    end
  end
end
if $clean = 0
  echo Error: the ramp pair leaves the rails in all three attempts
end

let supply = v(vdd)[0]
let half = supply / 2
meas tran vh find v(inup) when v(outup)=$&half cross=1
meas tran vl find v(indown) when v(outdown)=$&half cross=1
set supply = $&supply
set half = $&half
set vh = $&vh
set vl = $&vl

* the ramp copies stay at their rails from here on, since the windowed ramps would switch some of them
* during the triangle, where the rail check below does not watch them
alter @vup[pwl] = [ 0 0 1 0 ]
alter @vdown[pwl] = [ 0 $supply 1 $supply ]

* 15 ns is 1 mV of the triangle
set clean = 0
foreach attempt 1 2 3
  if $clean = 0
    if $attempt = 1
      option trtol=7 maxord=2
    end
    if $attempt = 2
      option trtol=1 maxord=2
    end
    if $attempt = 3
      option trtol=1 maxord=1
    end
    tran 15n 105u 0 15n
    set clean = 1
    foreach node xsignal.a xsignal.m outsig
      let peak = vecmax(v($node))
      let floor = vecmin(v($node))
      if (peak > $supply + 1) | (floor < -1)
        echo signal copy attempt $attempt: node $node leaves the rails, $&floor to $&peak V
        set clean = 0
      end
    end
  end
end
if $clean = 0
  echo Error: the signal copy leaves the rails in all three attempts
end

* m's largest excursion past either rail, where the 1 ns edges couple through INV1's gate-drain capacitance
let m_above = vecmax(v(xsignal.m)) - $supply
let m_below = -vecmin(v(xsignal.m))
let m_overshoot_v = m_above
if m_below > m_above
  let m_overshoot_v = m_below
end
print m_overshoot_v

meas tran vh_triangle find v(insig) when v(outsig)=$half rise=2
meas tran vl_triangle find v(insig) when v(outsig)=$half fall=2
let vh_shift_mv = abs(vh_triangle - $vh) * 1000
let vl_shift_mv = abs(vl_triangle - $vl) * 1000
print vh_shift_mv vl_shift_mv
meas tran input_rise when v(insig)=$vh rise=1
meas tran output_rise when v(outsig)=$half rise=1
meas tran input_fall when v(insig)=$vl fall=1
meas tran output_fall when v(outsig)=$half fall=1
let rise_ns = (output_rise - input_rise) * 1e9
let fall_ns = (output_fall - input_fall) * 1e9
print rise_ns fall_ns
.endc
