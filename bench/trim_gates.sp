swaref unselected trim gates against vreg, codes 0 to 7 and back to 0
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param bit0=0 bit1=0 bit2=0
.include trim_fixture.sp

.control
op
let supply = v(vsup)
set supply = "$&supply"
set worst = 0
foreach code 0 1 2 3 4 5 6 7 6 5 4 3 2 1 0
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  set b0 = "$&b0"
  set b1 = "$&b1"
  set b2 = "$&b2"
  let level = $b0 * $supply
  alter vbit0 dc = $&level
  let level = $b1 * $supply
  alter vbit1 dc = $&level
  let level = $b2 * $supply
  alter vbit2 dc = $&level
  op

  * units 1 to code are selected and sit at vss, the rest sit at vreg
  let off = 0
  let on = 0
  foreach unit 1 2 3 4 5 6 7
    let gate = v(xdut.xcore.xptype_gate$unit)
    if $unit > $code
      let off = max(off, abs(v(xdut.vreg) - gate))
    else
      let on = max(on, gate)
    end
  end
  let worst = max($worst, off)
  set worst = "$&worst"
  let off_mv = off * 1000
  let on_mv = on * 1000
  let vref_mv = v(vref) * 1000
  echo "code $code: vref $&vref_mv mV, unselected gate $&off_mv mV from vreg, selected gate $&on_mv mV"
end
let off_gate_mv = $worst * 1000
echo "off_gate_mv = $&off_gate_mv"
.endc
.end
