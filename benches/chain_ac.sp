amebrx chain bandwidth testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode
cpd pd 0 3.5p
iin 0 pd dc 0 ac 1

* detectors held at their reset level, so the offset loop is open
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p ls_n amebrx_core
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
ac dec 40 1meg 20g

let tia = db(v(xrx.tia_out) - v(xrx.tia_ref))
let stage1 = db((v(xrx.xlim.s1p) - v(xrx.xlim.s1n)) / (v(ls_p) - v(ls_n)))
let stage2 = db((v(xrx.xlim.s2p) - v(xrx.xlim.s2n)) / (v(xrx.xlim.s1p) - v(xrx.xlim.s1n)))
let stage3 = db((v(xrx.lim_outp) - v(xrx.lim_outn)) / (v(xrx.xlim.s2p) - v(xrx.xlim.s2n)))

* a failed measure keeps its old value, so each bandwidth starts invalid
let ok = 1
foreach name tia stage1 stage2 stage3
  let low_$name = -1000
  meas ac low_$name find $name at=10meg
  let edge_$name = low_$name - 3
  let bw_$name = -1
  meas ac bw_$name when $name=edge_$name fall=1
  if bw_$name < 0
    let ok = 0
  end
end

if ok > 0
  let narrowest = bw_stage1
  if bw_stage2 < narrowest
    let narrowest = bw_stage2
  end
  if bw_stage3 < narrowest
    let narrowest = bw_stage3
  end
  let ratio = narrowest/bw_tia
  let tia_mhz = bw_tia/1e6
  let stage1_mhz = bw_stage1/1e6
  let stage2_mhz = bw_stage2/1e6
  let stage3_mhz = bw_stage3/1e6
  let stage1_gain = 10^(low_stage1/20)
  let stage2_gain = 10^(low_stage2/20)
  let stage3_gain = 10^(low_stage3/20)
  echo "tia_bw_mhz = $&tia_mhz"
  echo "stage1_bw_mhz = $&stage1_mhz"
  echo "stage2_bw_mhz = $&stage2_mhz"
  echo "stage3_bw_mhz = $&stage3_mhz"
  echo "stage1_gain = $&stage1_gain"
  echo "stage2_gain = $&stage2_gain"
  echo "stage3_gain = $&stage3_gain"
  echo "stage_bw_ratio = $&ratio"
end
.endc
.end
