swaref vg monitor: its DC load on vg and its supply current at {vdd}
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param bit0=0 bit1=0 bit2=1
.include trim_fixture.sp

.control
* Device currents need the schematic's device names
save all @m.xdut.xcore.xstartup.xrs.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstartup.xpv1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xpv2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xpv3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xpv4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xpv5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xpv6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xpv7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xpv8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xload1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstartup.xload2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstartup.xload3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstartup.xload4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstartup.xload5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstartup.xtp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstartup.xbp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstartup.xlift.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstartup.xkeep.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstartup.xhp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstartup.xk1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstartup.xpv1.msky130_fd_pr__nfet_01v8[igs] @m.xdut.xcore.xstartup.xpv2.msky130_fd_pr__nfet_01v8[igs] @m.xdut.xcore.xstartup.xpv3.msky130_fd_pr__nfet_01v8[igs] @m.xdut.xcore.xstartup.xpv4.msky130_fd_pr__nfet_01v8[igs] @m.xdut.xcore.xstartup.xpv5.msky130_fd_pr__nfet_01v8[igs] @m.xdut.xcore.xstartup.xpv6.msky130_fd_pr__nfet_01v8[igs] @m.xdut.xcore.xstartup.xpv7.msky130_fd_pr__nfet_01v8[igs] @m.xdut.xcore.xstartup.xpv8.msky130_fd_pr__nfet_01v8[igs]
op

* Supply current: every monitor device with a terminal on vdd
let monitor_a = 0
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xrs.msky130_fd_pr__nfet_01v8_lvt[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xpv1.msky130_fd_pr__nfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xpv2.msky130_fd_pr__nfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xpv3.msky130_fd_pr__nfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xpv4.msky130_fd_pr__nfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xpv5.msky130_fd_pr__nfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xpv6.msky130_fd_pr__nfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xpv7.msky130_fd_pr__nfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xpv8.msky130_fd_pr__nfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xload1.msky130_fd_pr__nfet_01v8_lvt[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xload2.msky130_fd_pr__nfet_01v8_lvt[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xload3.msky130_fd_pr__nfet_01v8_lvt[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xload4.msky130_fd_pr__nfet_01v8_lvt[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xload5.msky130_fd_pr__nfet_01v8_lvt[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xtp.msky130_fd_pr__pfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xbp.msky130_fd_pr__pfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xlift.msky130_fd_pr__pfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xkeep.msky130_fd_pr__pfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xhp.msky130_fd_pr__pfet_01v8[id])
let monitor_a = monitor_a + abs(@m.xdut.xcore.xstartup.xk1.msky130_fd_pr__nfet_01v8[id])
let monitor_na = monitor_a * 1e9

* Load on vg: the re-lift device's drain and the sense gates, either sign
let vg_load_a = abs(@m.xdut.xcore.xstartup.xlift.msky130_fd_pr__pfet_01v8[id])
let vg_load_a = vg_load_a + abs(@m.xdut.xcore.xstartup.xpv1.msky130_fd_pr__nfet_01v8[igs]) + abs(@m.xdut.xcore.xstartup.xpv1.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xdut.xcore.xstartup.xpv1.msky130_fd_pr__nfet_01v8[igb])
let vg_load_a = vg_load_a + abs(@m.xdut.xcore.xstartup.xpv2.msky130_fd_pr__nfet_01v8[igs]) + abs(@m.xdut.xcore.xstartup.xpv2.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xdut.xcore.xstartup.xpv2.msky130_fd_pr__nfet_01v8[igb])
let vg_load_a = vg_load_a + abs(@m.xdut.xcore.xstartup.xpv3.msky130_fd_pr__nfet_01v8[igs]) + abs(@m.xdut.xcore.xstartup.xpv3.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xdut.xcore.xstartup.xpv3.msky130_fd_pr__nfet_01v8[igb])
let vg_load_a = vg_load_a + abs(@m.xdut.xcore.xstartup.xpv4.msky130_fd_pr__nfet_01v8[igs]) + abs(@m.xdut.xcore.xstartup.xpv4.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xdut.xcore.xstartup.xpv4.msky130_fd_pr__nfet_01v8[igb])
let vg_load_a = vg_load_a + abs(@m.xdut.xcore.xstartup.xpv5.msky130_fd_pr__nfet_01v8[igs]) + abs(@m.xdut.xcore.xstartup.xpv5.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xdut.xcore.xstartup.xpv5.msky130_fd_pr__nfet_01v8[igb])
let vg_load_a = vg_load_a + abs(@m.xdut.xcore.xstartup.xpv6.msky130_fd_pr__nfet_01v8[igs]) + abs(@m.xdut.xcore.xstartup.xpv6.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xdut.xcore.xstartup.xpv6.msky130_fd_pr__nfet_01v8[igb])
let vg_load_a = vg_load_a + abs(@m.xdut.xcore.xstartup.xpv7.msky130_fd_pr__nfet_01v8[igs]) + abs(@m.xdut.xcore.xstartup.xpv7.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xdut.xcore.xstartup.xpv7.msky130_fd_pr__nfet_01v8[igb])
let vg_load_a = vg_load_a + abs(@m.xdut.xcore.xstartup.xpv8.msky130_fd_pr__nfet_01v8[igs]) + abs(@m.xdut.xcore.xstartup.xpv8.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xdut.xcore.xstartup.xpv8.msky130_fd_pr__nfet_01v8[igb])
let vg_load_fa = vg_load_a * 1e15
let trip_v = v(xdut.xcore.xstartup.trip)
echo "vg_load_fa = $&vg_load_fa"
echo "monitor_na = $&monitor_na"
echo "trip_v = $&trip_v"
.endc
.end
