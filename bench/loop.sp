swaref buffer loop gain into 5 pF
.include ../netlist/swaref_core.spice

* Supply
vsup vsup 0 {vdd}
rsup vsup vdd 10

* Trim pins at code 0
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

* Core and buffer
* The buffer's inverting input is brought out here so that the loop can be
* broken, which the swaref level cannot do.
xcore vdd vreg vb vcore kick vg trim0 trim1 trim2 0 swaref_core
xbuffer vdd vcore vfb vout kick 0 swaref_buffer
cload vout 0 5p

* Loop break at vfb
* Double injection, a series voltage and a shunt current at the same cut, so
* the gate load on vout does not bias the result. Each source carries no DC.
vinj vfb vout dc 0 ac 1
iinj 0 vout dc 0 ac 0

.control
set num_threads=1

* Voltage injection
ac dec 40 0.1 100meg
let tv = -v(vout)/v(vfb)
set vplot = $curplot

* Current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 100meg
let ti = -(1 + i(vinj))/i(vinj)

* Loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tdeg = 180/pi*cph(t)

* A loop gain below unity or inverted at 0.1 Hz has no margin to report.
let low = real(t[0])
if low > 1
  meas ac ugf_hz when tdb=0 fall=1
  meas ac phase_deg find tdeg at=ugf_hz
  let pm = 180 + phase_deg
  echo "pm_deg = $&pm"
else
  echo "loop gain at 0.1 Hz is $&low, no crossing to measure"
end
.endc
.end
