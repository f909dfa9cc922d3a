slicer delay and duty cycle
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param cm=0.9

vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 10n 100p 100p 10u 20u)
xinv pdn en vdd 0 sg13g2_inv_1
xbuf pdn_b en vdd 0 sg13g2_buf_1

* 1010 at 250 Mb/s, 200 ps edges, 1 kohm a side
vs_p50 s_p50 0 pulse({cm-0.025} {cm+0.025} 0 200p 200p 3.8n 8n)
vs_n50 s_n50 0 pulse({cm+0.025} {cm-0.025} 0 200p 200p 3.8n 8n)
vs_p300 s_p300 0 pulse({cm-0.15} {cm+0.15} 0 200p 200p 3.8n 8n)
vs_n300 s_n300 0 pulse({cm+0.15} {cm-0.15} 0 200p 200p 3.8n 8n)
rs_p50 s_p50 inp50 1k
rs_n50 s_n50 inn50 1k
rs_p300 s_p300 inp300 1k
rs_n300 s_n300 inn300 1k

* slow triangle through balance, up then down
vs_pr s_pr 0 pwl(0 {cm-0.005} 40n {cm-0.005} 140n {cm+0.005} 240n {cm-0.005})
vs_nr s_nr 0 pwl(0 {cm+0.005} 40n {cm+0.005} 140n {cm-0.005} 240n {cm+0.005})
rs_pr s_pr inpr 1k
rs_nr s_nr innr 1k

vm50 vdd vdd50 0
vm300 vdd vdd300 0
vmr vdd vddr 0
ib50 vdd ib50 20u
ib300 vdd ib300 20u
ibr vdd ibr 20u
x50 vdd50 0 vdd50 0 pdn pdn_b ib50 inp50 inn50 dout50 amebrx_slicer
x300 vdd300 0 vdd300 0 pdn pdn_b ib300 inp300 inn300 dout300 amebrx_slicer
xr vddr 0 vddr 0 pdn pdn_b ibr inpr innr doutr amebrx_slicer

* 50 fF wire and a gate
c50 dout50 0 50f
c300 dout300 0 50f
cr doutr 0 50f
xl50 l50 dout50 vdd 0 sg13g2_inv_1
xl300 l300 dout300 vdd 0 sg13g2_inv_1
xlr lr doutr vdd 0 sg13g2_inv_1

.control
set num_threads=1
save vdd dout50 dout300 doutr inp50 inn50 inp300 inn300 i(vm50) i(vm300) i(vmr)
tran 20p 260n
let half = v(vdd)[0]/2
let ok = 1

foreach a 50 300
  let vin = v(inp$a) - v(inn$a)
  let t_inr = -1
  let t_outr = -1
  let t_inf = -1
  let t_outf = -1
  meas tran t_inr when vin=0 rise=1 td=100n
  meas tran t_outr when v(dout$a)=$&half rise=1 td=100n
  meas tran t_inf when vin=0 fall=1 td=100n
  meas tran t_outf when v(dout$a)=$&half fall=1 td=100n
  if t_inr < 0 | t_outr < 0 | t_inf < 0 | t_outf < 0
    let ok = 0
  end
  let tpr_$a = (t_outr - t_inr)*1e12
  let tpf_$a = (t_outf - t_inf)*1e12
  let thigh = t_outf - t_outr
  if thigh < 0
    let thigh = thigh + 8n
  end
  let tlow = 8n - thigh
  let dcd_$a = abs(thigh - tlow)/8n*100
  let idd_$a = -1e3
  meas tran idd_$a avg i(vm$a) from=100n to=244n
end

let ipd = -1e3
meas tran ipd avg i(vm50) from=2n to=9n
let dout_pd = -1e3
meas tran dout_pd find v(dout50) at=9n
if idd_50 < -1 | ipd < -1 | dout_pd < -1
  let ok = 0
end

* trip points of the triangle, and no edge after the second
let t_up = -1
let t_down = -1
let t_last = -1
meas tran t_up when v(doutr)=$&half cross=1 td=40n
meas tran t_down when v(doutr)=$&half cross=2 td=40n
meas tran t_last when v(doutr)=$&half cross=LAST td=40n
if t_up < 0 | t_down < 0 | t_last < 0
  let ok = 0
end
let ramp_chatter_ns = (t_last - t_down)*1e9
let trip_up_mv = 20*(t_up - 40n)/100n - 10
let trip_down_mv = 10 - 20*(t_down - 140n)/100n

if ok > 0
  echo "tpr_50_ps = $&tpr_50"
  echo "tpf_50_ps = $&tpf_50"
  echo "dcd_50_pct = $&dcd_50"
  echo "tpr_300_ps = $&tpr_300"
  echo "tpf_300_ps = $&tpf_300"
  echo "dcd_300_pct = $&dcd_300"
  let idd_ua = idd_50*1e6
  let ipd_ua = ipd*1e6
  echo "idd_ua = $&idd_ua"
  echo "ipd_ua = $&ipd_ua"
  echo "dout_pd_v = $&dout_pd"
  echo "ramp_chatter_ns = $&ramp_chatter_ns"
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
end
.endc
.end
