swaref stage currents against the junction leakage on their output nodes, schematic blocks
.include ../netlist/swaref_prereg.spice
.include ../netlist/swaref_ntype.spice
.include ../netlist/swaref_ptype.spice
.include ../netlist/swaref_startup.spice

* The core is built here from its blocks, as in swaref_core and swaref,
* because device probes need the schematic. The drawn core is extracted
* flat with renumbered devices.
vsup vsup 0 {vdd}
rsup vsup vdd 10
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 {vdd}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
xprereg vdd vreg 0 swaref_prereg
xntype vreg vb 0 swaref_ntype
xptype vreg vb vcore trim0 trim1 trim2 vdd 0 swaref_ptype
xstartup vdd vreg vb vcore kick 0 swaref_startup
xbuffer vdd vcore vref vref kick 0 swaref_buffer
cload vref 0 5p
.nodeset v(vreg)=0.5 v(vb)=0.2 v(vcore)=0.2 v(vref)=0.2

.control
op

* stage currents, and M2's share of all the current that reaches vreg
let ptype = @m.xptype.xm9a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xptype.xm9b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xptype.xm9c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xptype.xm9d.msky130_fd_pr__nfet_01v8_lvt[id]
let ptype = ptype + @m.xptype.xm9e.msky130_fd_pr__nfet_01v8_lvt[id]
let ntype = @m.xntype.xm7a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xntype.xm7b.msky130_fd_pr__nfet_01v8_lvt[id]
let m1 = @m.xprereg.xm1b0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xprereg.xm1b1.msky130_fd_pr__nfet_01v8_lvt[id]
let m2 = @m.xprereg.xm2s0.msky130_fd_pr__nfet_01v8[id]

* junction currents on vcore: M9 sources and the load's sources
let vcore_leak = abs(@m.xptype.xm9a.msky130_fd_pr__nfet_01v8_lvt[ibs]) + abs(@m.xptype.xm9b.msky130_fd_pr__nfet_01v8_lvt[ibs]) + abs(@m.xptype.xm9c.msky130_fd_pr__nfet_01v8_lvt[ibs]) + abs(@m.xptype.xm9d.msky130_fd_pr__nfet_01v8_lvt[ibs])
let vcore_leak = vcore_leak + abs(@m.xptype.xm9e.msky130_fd_pr__nfet_01v8_lvt[ibs])
let vcore_leak = vcore_leak + abs(@m.xptype.xm8a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xm8b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xm8c.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xm8d.msky130_fd_pr__pfet_01v8[ibs])
let vcore_leak = vcore_leak + abs(@m.xptype.xu0a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu1a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu1b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu2a.msky130_fd_pr__pfet_01v8[ibs])
let vcore_leak = vcore_leak + abs(@m.xptype.xu2b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu2c.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu2d.msky130_fd_pr__pfet_01v8[ibs])

* junction currents on vb: M7 sources, M6 drains and the load's well
let vb_leak = abs(@m.xntype.xm7a.msky130_fd_pr__nfet_01v8_lvt[ibs]) + abs(@m.xntype.xm7b.msky130_fd_pr__nfet_01v8_lvt[ibs])
let vb_leak = vb_leak + abs(@m.xntype.xm6a.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xntype.xm6b.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xntype.xm6c.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xntype.xm6d.msky130_fd_pr__nfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xntype.xm6e.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xntype.xm6f.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xntype.xm6g.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xntype.xm6h.msky130_fd_pr__nfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xntype.xm6i.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xntype.xm6j.msky130_fd_pr__nfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xptype.xm8a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xm8b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xm8c.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xm8d.msky130_fd_pr__pfet_01v8[ibs])
let vb_leak = vb_leak + abs(@m.xptype.xu0a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu1a.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu1b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu2a.msky130_fd_pr__pfet_01v8[ibs])
let vb_leak = vb_leak + abs(@m.xptype.xu2b.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu2c.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xptype.xu2d.msky130_fd_pr__pfet_01v8[ibs])
let vb_leak = vb_leak + abs(@m.xptype.xm8a.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xptype.xm8b.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xptype.xm8c.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xptype.xm8d.msky130_fd_pr__pfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xptype.xu0a.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xptype.xu1a.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xptype.xu1b.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xptype.xu2a.msky130_fd_pr__pfet_01v8[ibd])
let vb_leak = vb_leak + abs(@m.xptype.xu2b.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xptype.xu2c.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xptype.xu2d.msky130_fd_pr__pfet_01v8[ibd])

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
