* velsense polezero operating point: small-signal values for the hand analysis
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
ven en 0 {vdd}

* Close the loop with the loop bench's load, at zero input
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ishunt 0 hot 0
xshunt inp inn 0 hot bench_shunt
xcore vdd 0 ibias en vp vn outa ena enb runa runb velsense_core
xnetwork vdd 0 inp inn vref vp vn outa ena enb runa runb velsense_network
xadc outa 0 bench_adc

.control
set num_threads=1
op
echo "out_v = $&v(outa)"
echo "o1_v = $&v(xcore.o1)"

* Collect transistor values
let gm_m1 = @m.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8[gm]
let gm_m2 = @m.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8[gm]
let gm_m3 = @m.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_m4 = @m.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_m6 = @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_m7 = @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[gm]
let gds_m2 = @m.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8[gds]
let gds_m4 = @m.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds_m6 = @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds_m7 = @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[gds]
let cgg_m1 = @m.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8[cgg]
let cgg_m2 = @m.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8[cgg]
let cgg_m3 = @m.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgg_m4 = @m.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgg_m6 = @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgg]
echo "gm_m1 = $&gm_m1"
echo "gm_m2 = $&gm_m2"
echo "gm_m3 = $&gm_m3"
echo "gm_m4 = $&gm_m4"
echo "gm_m6 = $&gm_m6"
echo "gm_m7 = $&gm_m7"
echo "gds_m2 = $&gds_m2"
echo "gds_m4 = $&gds_m4"
echo "gds_m6 = $&gds_m6"
echo "gds_m7 = $&gds_m7"
echo "cgg_m1 = $&cgg_m1"
echo "cgg_m2 = $&cgg_m2"
echo "cgg_m3 = $&cgg_m3"
echo "cgg_m4 = $&cgg_m4"
echo "cgg_m6 = $&cgg_m6"

* Sum the gate, overlap and junction parts of each node
* cgg is the intrinsic gate capacitance only, so the overlaps are added to it.
* cgd is reported with a negative sign, so the gate-drain part is cgdo - cgd.
let gate_m1 = cgg_m1 + @m.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8[cgso] + @m.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8[cgdo] + @m.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8[cgbo]
let gate_m3 = cgg_m3 + @m.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let gate_m4 = cgg_m4 + @m.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let gate_m6 = cgg_m6 + @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let cgd_m6 = @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgdo] - @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgd]
let drain_m1 = @m.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8[cdd] + @m.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8[capbd] + @m.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8[cgdo]
let drain_m2 = @m.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8[cdd] + @m.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8[capbd] + @m.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8[cgdo]
let drain_m3 = @m.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[capbd]
let drain_m4 = @m.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[capbd]
let drain_m6 = @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[capbd]
let drain_m7 = @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[cdd] + @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[capbd] + @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[cgdo]
let link_o1 = @m.xcore.xbias.xlk.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xcore.xbias.xlk.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let link_mir = @m.xcore.xbias.xlk.msky130_fd_pr__nfet_01v8_lvt[capbs] + @m.xcore.xbias.xlk.msky130_fd_pr__nfet_01v8_lvt[cgso]
let s0_out = @m.xnetwork.xs0n.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xnetwork.xs0n.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xnetwork.xs0p.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xnetwork.xs0p.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let wires_out = @c.xnetwork.cwout[capacitance] + @c.xnetwork.xr2a8.x0.xc1.c0[capacitance] + @c.xadc.xrsw.x0.xc0.c0[capacitance]
let wires_vn = @c.xnetwork.cwvn[capacitance] + @c.xnetwork.xr1a.x0.xc1.c0[capacitance] + @c.xnetwork.xr2a1.x0.xc0.c0[capacitance]

let gate_m5 = @m.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[cgg] + @m.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[cgso] + @m.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[cgdo] + @m.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[cgbo]
let gate_m7 = @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[cgg] + @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[cgso] + @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[cgdo] + @m.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[cgbo]
let gate_db = @m.xcore.xbias.xdb.msky130_fd_pr__pfet_01v8[cgg] + @m.xcore.xbias.xdb.msky130_fd_pr__pfet_01v8[cgso] + @m.xcore.xbias.xdb.msky130_fd_pr__pfet_01v8[cgdo] + @m.xcore.xbias.xdb.msky130_fd_pr__pfet_01v8[cgbo]
let gate_md = @m.xcore.xbias.xmd.msky130_fd_pr__pfet_01v8[cgg] + @m.xcore.xbias.xmd.msky130_fd_pr__pfet_01v8[cgso] + @m.xcore.xbias.xmd.msky130_fd_pr__pfet_01v8[cgdo] + @m.xcore.xbias.xmd.msky130_fd_pr__pfet_01v8[cgbo]
let diode = @m.xcore.xbias.xdi.msky130_fd_pr__pfet_01v8[cgg] + @m.xcore.xbias.xdi.msky130_fd_pr__pfet_01v8[cgso] + @m.xcore.xbias.xdi.msky130_fd_pr__pfet_01v8[cgbo] + @m.xcore.xbias.xdi.msky130_fd_pr__pfet_01v8[capbd]
let pullup = @m.xcore.xbias.xpu.msky130_fd_pr__pfet_01v8[capbd] + @m.xcore.xbias.xpu.msky130_fd_pr__pfet_01v8[cgdo]
let switch = @m.xcore.xbias.xsw.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xcore.xbias.xsw.msky130_fd_pr__nfet_01v8_lvt[cgdo]

* The common-gate reference switch holds the IBIAS line off PBIAS, so only
* its drain counts there, and M7's gate reaches PBIAS through SS in run.
let c_pbias = gate_m5 + gate_m7 + gate_md + gate_db + diode + pullup + switch
let gm_di = @m.xcore.xbias.xdi.msky130_fd_pr__pfet_01v8[gm]

let c_o1 = gate_m6 + drain_m2 + drain_m4 + link_o1 + @c.xcore.xstage2.xrz.xc0.c0[capacitance]
let c_out = drain_m6 + drain_m7 + s0_out + wires_out
let c_mir = gate_m3 + drain_m3 + gate_m4 + drain_m1 + link_mir
let c_vn = gate_m1 + wires_vn
let cc = @c.xcore.xstage2.xcc.c1[capacitance]
let rz = @r.xcore.xstage2.xrz.rbody[resistance] + @r.xcore.xstage2.xrz.rhead[resistance]
let r_unit = @r.xnetwork.xr1a.x0.rbody[resistance] + @r.xnetwork.xr1a.x0.rhead[resistance]
let r_adc = @r.xadc.xrsw.x0.rbody[resistance] + @r.xadc.xrsw.x0.rhead[resistance]
let c_adc = @c.xadc.xcs.c1[capacitance]
echo "gate_m6 = $&gate_m6"
echo "cgd_m6 = $&cgd_m6"
echo "c_o1 = $&c_o1"
echo "c_out = $&c_out"
echo "c_mir = $&c_mir"
echo "c_vn = $&c_vn"
echo "cc = $&cc"
echo "rz = $&rz"
echo "r_unit = $&r_unit"
echo "r_adc = $&r_adc"
echo "c_adc = $&c_adc"
echo "gm_di = $&gm_di"
echo "c_pbias = $&c_pbias"

* Keep the values for the hand analysis
print gm_m1 gm_m2 gm_m3 gm_m4 gm_m6 gm_m7 gds_m2 gds_m4 gds_m6 gds_m7 cgg_m1 cgg_m2 cgg_m3 cgg_m4 cgg_m6 > polezero_op.txt
print gate_m6 cgd_m6 c_o1 c_out c_mir c_vn cc rz r_unit r_adc c_adc gm_di c_pbias >> polezero_op.txt

.endc
.end
