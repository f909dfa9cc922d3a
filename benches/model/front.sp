amebrx model parameters, front end and limiter small signal
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* dark photodiode
cpd pd 0 3.5p
iin 0 pd dc 10n ac 1

* Detectors in reset, so the offset loop is open. At code 24 the test offset balances
* the limiter, because a limited output drives follower current into the reset switches.
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p lim_inn amebrx_core
voffset lim_inn ls_n dc 0
cdout dout 0 50f
vpdn pdn 0 0
vrst pk_rst 0 {vdd}
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

.control
set num_threads=1

* dark operating point at codes 16 and 24
op
let tia_d16 = v(xrx.tia_out) - v(xrx.tia_ref)
let ls_d16 = v(ls_p) - v(ls_n)
let lim_cm = (v(xrx.lim_outp) + v(xrx.lim_outn))/2
let reset_v = (v(xrx.xdcl.vpk_p) + v(xrx.xdcl.vpk_n))/2
let idd_active = -i(vvdda) - i(vvddd)
echo "tia_d16_v = $&tia_d16"
echo "ls_d16_v = $&ls_d16"
echo "lim_cm_v = $&lim_cm"
echo "reset_v = $&reset_v"
echo "idd_active_a = $&idd_active"
alter vc3 dc = {vdd}
alter voffset dc = 0.02
op
let tia_d24 = v(xrx.tia_out) - v(xrx.tia_ref)
let ls_d24 = v(ls_p) - v(ls_n)
echo "tia_d24_v = $&tia_d24"
echo "ls_d24_v = $&ls_d24"
alter vc3 dc = 0
alter voffset dc = 0

* small signal at code 16
op
ac dec 40 1meg 20g
let tia = v(xrx.tia_out) - v(xrx.tia_ref)
let tia_db = db(tia)
let ls_gain = abs((v(ls_p) - v(ls_n)) / tia)
let stage1 = db((v(xrx.xlim.s1p) - v(xrx.xlim.s1n)) / (v(ls_p) - v(ls_n)))
let stage2 = db((v(xrx.xlim.s2p) - v(xrx.xlim.s2n)) / (v(xrx.xlim.s1p) - v(xrx.xlim.s1n)))
let stage3 = db((v(xrx.lim_outp) - v(xrx.lim_outn)) / (v(xrx.xlim.s2p) - v(xrx.xlim.s2n)))
let g_ls = -1
meas ac g_ls find ls_gain at=10meg
echo "ls_gain = $&g_ls"
foreach name tia_db stage1 stage2 stage3
  let low_$name = -1000
  meas ac low_$name find $name at=10meg
  let gain_$name = 10^(low_$name/20)
  let edge_$name = low_$name - 3
  let bw_$name = -1
  meas ac bw_$name when $name=edge_$name fall=1
end
if bw_tia_db > 0
  echo "tia_gain = $&gain_tia_db"
  echo "tia_bw_hz = $&bw_tia_db"
end
if bw_stage1 > 0
  echo "stage1_gain = $&gain_stage1"
  echo "stage1_bw_hz = $&bw_stage1"
end
if bw_stage2 > 0
  echo "stage2_gain = $&gain_stage2"
  echo "stage2_bw_hz = $&bw_stage2"
end
if bw_stage3 > 0
  echo "stage3_gain = $&gain_stage3"
  echo "stage3_bw_hz = $&bw_stage3"
end

* input noise over 175 MHz, as tia_noise
noise v(xrx.xlim.s1p, xrx.xlim.s1n) iin dec 20 10k 175meg
let in_rms = inoise_total
echo "in_rms_a = $&in_rms"
.endc
.end
