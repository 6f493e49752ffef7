swaref stage currents against the junction leakage on their output nodes
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param bit0=0 bit1=0 bit2=1
.include trim_fixture.sp

.control
op

* stage currents, and M2's share of all the current that reaches vreg
let ptype = @m.xdut.xcore.xptype.xm9a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xptype.xm9b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xptype.xm9c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xptype.xm9d.msky130_fd_pr__nfet_01v8_lvt[id]
let ptype = ptype + @m.xdut.xcore.xptype.xm9e.msky130_fd_pr__nfet_01v8_lvt[id]
let ntype = @m.xdut.xcore.xntype.xm7a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xntype.xm7b.msky130_fd_pr__nfet_01v8_lvt[id]
let m1 = @m.xdut.xcore.xprereg.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xprereg.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
let m2 = @m.xdut.xcore.xprereg.xm2s0.msky130_fd_pr__nfet_01v8[id]

* junction currents on vcore: M9 sources and the load's sources
let vcore_leak = abs(@m.xdut.xcore.xptype.xm9a.msky130_fd_pr__nfet_01v8_lvt[ibs]) + abs(@m.xdut.xcore.xptype.xm9b.msky130_fd_pr__nfet_01v8_lvt[ibs]) + abs(@m.xdut.xcore.xptype.xm9c.msky130_fd_pr__nfet_01v8_lvt[ibs]) + abs(@m.xdut.xcore.xptype.xm9d.msky130_fd_pr__nfet_01v8_lvt[ibs])
let vcore_leak = vcore_leak + abs(@m.xdut.xcore.xptype.xm9e.msky130_fd_pr__nfet_01v8_lvt[ibs])
let vcore_leak = vcore_leak + abs(@m.xdut.xcore.xptype.xm8a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xm8b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xm8c.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xm8d.msky130_fd_pr__pfet_01v8[ibs])
let vcore_leak = vcore_leak + abs(@m.xdut.xcore.xptype.xu0a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu1a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu1b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu2a.msky130_fd_pr__pfet_01v8[ibs])
let vcore_leak = vcore_leak + abs(@m.xdut.xcore.xptype.xu2b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu2c.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu2d.msky130_fd_pr__pfet_01v8[ibs])

* junction currents on vb: M7 sources, M6 drains and the load's well
let vb_leak = abs(@m.xdut.xcore.xntype.xm7a.msky130_fd_pr__nfet_01v8_lvt[ibs]) + abs(@m.xdut.xcore.xntype.xm7b.msky130_fd_pr__nfet_01v8_lvt[ibs])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xntype.xm6a.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xcore.xntype.xm6b.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xcore.xntype.xm6c.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xcore.xntype.xm6d.msky130_fd_pr__nfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xntype.xm6e.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xcore.xntype.xm6f.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xcore.xntype.xm6g.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xcore.xntype.xm6h.msky130_fd_pr__nfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xntype.xm6i.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xcore.xntype.xm6j.msky130_fd_pr__nfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xptype.xm8a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xm8b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xm8c.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xm8d.msky130_fd_pr__pfet_01v8[ibs])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xptype.xu0a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu1a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu1b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu2a.msky130_fd_pr__pfet_01v8[ibs])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xptype.xu2b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu2c.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xcore.xptype.xu2d.msky130_fd_pr__pfet_01v8[ibs])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xptype.xm8a.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xcore.xptype.xm8b.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xcore.xptype.xm8c.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xcore.xptype.xm8d.msky130_fd_pr__pfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xptype.xu0a.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xcore.xptype.xu1a.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xcore.xptype.xu1b.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xcore.xptype.xu2a.msky130_fd_pr__pfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xdut.xcore.xptype.xu2b.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xcore.xptype.xu2c.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xcore.xptype.xu2d.msky130_fd_pr__pfet_01v8[ibd])

let ptype_pa = ptype * 1e12
let ntype_pa = ntype * 1e12
let m1_pa = m1 * 1e12
let m2_share = m2 / (m2 + ptype + ntype)
let vcore_leak_fa = vcore_leak * 1e15
let vb_leak_fa = vb_leak * 1e15
let ptype_over_leak = ptype / vcore_leak
let ntype_over_leak = ntype / vb_leak
echo "ptype_pa = $&ptype_pa"
echo "ntype_pa = $&ntype_pa"
echo "m1_pa = $&m1_pa"
echo "m2_share = $&m2_share"
echo "vcore_leak_fa = $&vcore_leak_fa"
echo "vb_leak_fa = $&vb_leak_fa"
echo "ptype_over_leak = $&ptype_over_leak"
echo "ntype_over_leak = $&ntype_over_leak"
.endc
.end
