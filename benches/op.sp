* op: headroom of G2, G3 and the buffer with fout forced to 0.3 and 0.9 V, high range (range_v=0: low range)
.include benches/channel.spice
.include cells/ota_g1.spice
.include cells/ota_g2.spice
.include cells/ota_g3.spice
.param range_v={vdd} trim=16 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}
.csparam range_level={range_v}
.csparam supply={vdd}

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vref 0 0.6
vrg rg 0 {range_v}
rrg rg range 10k

* trim code, CMOS levels through 10 kOhm
vtr4 tr4 0 {vdd*floor(trim/16)}
rtr4 tr4 trim4 10k
vtr3 tr3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
rtr3 tr3 trim3 10k
vtr2 tr2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
rtr2 tr2 trim2 10k
vtr1 tr1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
rtr1 tr1 trim1 10k
vtr0 tr0 0 {vdd*(trim-2*floor(trim/2))}
rtr0 tr0 trim0 10k
bib vdd ibias i={ibias}*(temper+273.15)/300.15
vddl vddl 0 {vdd}
bibl1 vddl ibl1 i={ibias}*(temper+273.15)/300.15
bibl2 vddl ibl2 i={ibias}*(temper+273.15)/300.15
xbias ibias range range_buf rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd 0 bias

* G2 inputs 25 mV apart about the level that G1 gives va
xg1 vref vq vq vbg1 vbg1h vdd 0 ota_g1
vvb vb vq 0
vva va vq 25m

* G2 and the buffer at each end of the swing, each buffer loaded by a channel
xg2l va vb fl vbg2 vbg2h range_buf rangeb vdd 0 ota_g2
vfl fl 0 0.3
xbl fl bl vbbuf vdd 0 buffer
xloadl bl nextl vref ibl1 range trim4 trim3 trim2 trim1 trim0 vddl 0 channel
xg2h va vb fh vbg2 vbg2h range_buf rangeb vdd 0 ota_g2
vfh fh 0 0.9
xbh fh bh vbbuf vdd 0 buffer
xloadh bh nexth vref ibl2 range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

* G3 at the fout trough, its output held at vb's level
* A controlled source holds it, so G3's saturated output current does not load G1.
xg3 fl vref o3 vbg3 vdd 0 ota_g3
eo3 o3 0 vq 0 1

.control
set num_threads=1
option gmin=$&gmin_value
op

* margin is |vds| - |vdsat| of each device, in mV
let tail_l = abs(@m.xg2l.xt1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg2l.xt1b.msky130_fd_pr__pfet_01v8[vdsat])
let tail_h = abs(@m.xg2h.xt1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg2h.xt1b.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = 1000*tail_l
if tail_h < tail_l
  let tail_margin_mv = 1000*tail_h
end
let pair_a = abs(@m.xg2h.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg2h.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_b = abs(@m.xg2h.xp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg2h.xp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* slice B carries no current in the low range, so its margin counts in the high range only
let pair_margin_mv = 1000*pair_a
if range_level > supply/2
  if pair_b < pair_a
    let pair_margin_mv = 1000*pair_b
  end
end
let mirror_margin_mv = 1000*(abs(@m.xg2l.xn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg2l.xn2.msky130_fd_pr__nfet_01v8[vdsat]))
* the drawn buffer's tail units, named by layout/reduce.py after their nets
let buffer_margin_mv = 1000*(abs(@m.xbh.xr_out_vbias_vdd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbh.xr_out_vbias_vdd.msky130_fd_pr__pfet_01v8[vdsat]))
let g3_pair_margin_mv = 1000*(abs(@m.xg3.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg3.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let level = v(vq)
let source_h = v(xg2h.sb)
let buffer_h = v(bh)
let slice_a_mv = 1000*pair_a
let slice_b_mv = 1000*pair_b
echo "op: va $&level V, G2 source $&source_h V at fout 0.9 V, buffer output $&buffer_h V"
echo "op: G2 pair margin $&slice_a_mv mV in slice A, $&slice_b_mv mV in slice B"
print tail_margin_mv pair_margin_mv mirror_margin_mv buffer_margin_mv g3_pair_margin_mv
.endc
.end
