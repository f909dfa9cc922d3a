bias reference start-up
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vm_dd vdd vdda 0
ven en 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
xinv pdn en vdd 0 sg13g2_inv_1
xbuf pdn_b en vdd 0 sg13g2_buf_1

xdut vdda 0 pdn pdn_b ib_tia ib_lim ib_dcl ib_slc ib_dac amebrx_bias

* receiving diodes
vm_tia ib_tia d_tia 0
vm_lim ib_lim d_lim 0
vm_dcl ib_dcl d_dcl 0
vm_slc ib_slc d_slc 0
vm_dac ib_dac d_dac 0
xd_tia d_tia d_tia 0 0 sg13_lv_nmos w=4u l=1u
xd_lim d_lim d_lim 0 0 sg13_lv_nmos w=4u l=1u
xd_dcl d_dcl d_dcl 0 0 sg13_lv_nmos w=4u l=1u
xd_slc d_slc d_slc 0 0 sg13_lv_nmos w=4u l=1u
xd_dac d_dac d_dac 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save en pdn i(vm_dd) i(vm_tia) i(vm_lim) i(vm_dcl) i(vm_slc) i(vm_dac)
tran 0.1n 1u

* a failed measure keeps its old value, so every result starts invalid
let ok = 1
let t_en = -1
let half = vecmax(v(en))/2
meas tran t_en when v(en)=$&half rise=1
if t_en < 0
  let ok = 0
end
let ipd = -1e3
meas tran ipd avg i(vm_dd) from=30n to=45n
let idd = -1e3
meas tran idd avg i(vm_dd) from=900n to=1u
if ipd < -1 | idd < -1
  let ok = 0
end
let iout = 0
let start = 0
foreach out tia lim dcl slc dac
  let i_$out = -1
  meas tran i_$out avg i(vm_$out) from=900n to=1u
  let target = 0.95*i_$out
  let t_$out = -1
  meas tran t_$out when i(vm_$out)=$&target rise=1
  if t_$out < 0
    let ok = 0
  end
  if i_$out <= 0
    let ok = 0
  end
  let iout = iout + i_$out
  let delay = t_$out - t_en
  if delay > start
    let start = delay
  end
end

if ok > 0
  let start_ns = start*1e9
  let idd_own_ua = (idd - iout)*1e6
  let ipd_ua = ipd*1e6
  let i_tia_ua = i_tia*1e6
  let i_lim_ua = i_lim*1e6
  let i_dcl_ua = i_dcl*1e6
  let i_slc_ua = i_slc*1e6
  let i_dac_ua = i_dac*1e6
  echo "i_tia_ua = $&i_tia_ua"
  echo "i_lim_ua = $&i_lim_ua"
  echo "i_dcl_ua = $&i_dcl_ua"
  echo "i_slc_ua = $&i_slc_ua"
  echo "i_dac_ua = $&i_dac_ua"
  echo "idd_own_ua = $&idd_own_ua"
  echo "ipd_ua = $&ipd_ua"
  echo "start_ns = $&start_ns"
end
.endc
.end
