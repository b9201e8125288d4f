* hyst: ramp trip points and the bistable pair

* ngspice gives up on a time point after itl4 newton iterations (at least 100) and retries shorter steps
* from the unconverged iterate, which failed down to 4e-19 s at switching events with R and C extracted; the
* 1 Tohm rshunt from every node to ground let the IHP hyst run at ff, 27 C, 3.135 V converge where it had failed
.option method=gear reltol=1e-4 gminsteps=0 srcsteps=0 itl1=1000 itl4=1000 rshunt=1e12

vsupply vdd 0 {vdd}

* ramp pair, each copy from its own operating point
* each ramp runs at 3.3 V/ms, 1 mV a time step, through a window 150 mV past both limits of its trip point
* (VH 1.75 to 2.4 V rising, VL 1.55 to 0.9 V falling), and in 20 us from its rail to the window and on
vup inup 0 pwl(0 0 20u 1.6 308u 2.55 328u {vdd})
xup inup outup vdd 0 schmitt
cup outup 0 100f
vdown indown 0 pwl(0 {vdd} 20u 1.7 308u 0.75 328u 0)
xdown indown outdown vdd 0 schmitt
cdown outdown 0 100f

* bistable pair at 1.65 V
vmid inmid 0 1.65
xlow inmid outlow vdd 0 schmitt
xhigh inmid outhigh vdd 0 schmitt

.nodeset v(xup.a)=0 v(xup.m)={vdd} v(outup)=0
.nodeset v(xdown.a)={vdd} v(xdown.m)=0 v(outdown)={vdd}
.nodeset v(xlow.a)={1.65*0.8} v(xlow.m)={vdd} v(outlow)=0
.nodeset v(xhigh.a)={1.65*0.8+vdd*0.2} v(xhigh.m)=0 v(outhigh)={vdd}

.control
op
let supply = v(vdd)
let low = v(outlow)
let high = v(outhigh)
let gap = high - low
if (low > 0.3) | (high < supply - 0.3)
  echo bistable: outputs $&low and $&high are not both within 0.3 V of their rails
  let gap = 0
end
let gap_v = gap
print gap_v

* a newton step at a switching event can land on a spurious solution tens of volts off the rails, where the
* kit's res_xhigh_po turns negative (DR13). A node more than 1 V past a rail is such a step, since the drain
* junctions hold m and out within a diode drop of the rails; the pair then runs again with trtol=1, and then
* with backward euler as well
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
let width = vh - vl
print width
.endc
