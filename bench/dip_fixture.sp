* swaref through a supply dip below the range, code 4
* The deck sets vsup and the hold. grid is the step of the coarse depth grid
* (0.1 V for make dips). The trim pins follow the supply as in the step
* benches.
.param depth=0 grid=0.2
.include step_fixture.sp

* hold and grid read back in the control block through dummy sources
vholdread holdread 0 {hold}
rholdread holdread 0 1
vgridread gridread 0 {grid}
rgridread gridread 0 1

.control
* final values from an operating point at {vdd}
op
wrdata final.txt v(vref) v(xdut.vg)
let holdus = floor(v(holdread) * 1e6 + 0.5)
let gridmv = floor(v(gridread) * 1e3 + 0.5)
let back = 220e-6 + v(holdread)
let stop = back + 30e-3
let lifted = v(xdut.vg) + 0.1
set holdus = "$&holdus"
set gridmv = "$&gridmv"
set back = "$&back"
set stop = "$&stop"
set lifted = "$&lifted"
echo "plan holdus $holdus gridmv $gridmv" > plan.txt

* Loop counters live in the const plot, which every later plot can see
setplot const

* Every run goes on 30 ms past back, the supply's return, and steps of at
* most 100 us read the recovery as 20 us steps did, in 60% of the time
* (fs_cold, 0 C, extracted core). A dip trips when vg rises 0.1 V above its
* final value after back, lifted by the monitor or by the power-up kick.
* Depths are in mV.

* Grid up to 1.3 V; lo is the highest depth that trips
let gridstep = $gridmv
let lo = -1
let mv = 0
while mv le 1300
  let depth = mv / 1000
  alterparam depth = $&depth
  reset
  tran 100u $stop
  let peak = vecmax(v(xdut.vg) * (time gt $back))
  set peak = "$&peak"
  wrdata dip_{$holdus}us_{$&mv}mv.txt v(vsup) v(vref) v(xdut.vg)
  setplot const
  if $peak gt $lifted
    let lo = mv
  end
  if mv lt 1300
    let mv = mv + gridstep
    if mv gt 1300
      let mv = 1300
    end
  else
    let mv = 1400
  end
end

* Bisection between lo and the grid depth above it, which does not trip.
* hi ends at the deepest dip that does not trip, 0 if none trips and
* 1.3 V if all of them do.
if lo lt 0
  let hi = 0
else
  if lo ge 1300
    let hi = 1300
  else
    let hi = lo + gridstep
    if hi gt 1300
      let hi = 1300
    end
  end
end
let bisected = 0
let before = -100
while hi - lo gt 10
  let bisected = 1
  let mid = floor((lo + hi) / 20) * 10
  let depth = mid / 1000
  alterparam depth = $&depth
  reset
  tran 100u $stop
  let peak = vecmax(v(xdut.vg) * (time gt $back))
  set peak = "$&peak"
  wrdata dip_{$holdus}us_{$&mid}mv.txt v(vsup) v(vref) v(xdut.vg)
  setplot const
  if $peak gt $lifted
    let before = lo
    let lo = mid
  else
    let hi = mid
  end
end

* Runs 10 and 20 mV deeper than hi, each unless it ran already. After a
* bisection lo is hi - 10, and hi - 20 ran if it was the lo before or lies
* on the grid.
let k = 1
while k le 2
  let mv = hi - 10 * k
  let ran = bisected & (k eq 1 | mv eq before | floor(mv / gridstep) * gridstep eq mv)
  if mv ge 0 & ran eq 0
    let depth = mv / 1000
    alterparam depth = $&depth
    reset
    tran 100u $stop
    wrdata dip_{$holdus}us_{$&mv}mv.txt v(vsup) v(vref) v(xdut.vg)
    setplot const
  end
  let k = k + 1
end
.endc
