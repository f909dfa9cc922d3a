offset loop acquisition and step response
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tia_out sits near 0.6 V with the divider current, and 0.745 mV at the source
* stands for 1 uA of photocurrent (17 mV p-p at tia_out for 30 uA)
.param vtia=0.44 kua=0.745m
.param ioff=20 iamp=30 voffset=20m tstep=10u
.param trel=300n

* supplies, one source a block
vlim vdda_lim 0 {vdd}
vdcl vdda_dcl 0 {vdd}
vbias vdda_bias 0 {vdd}
vdig vddd 0 {vdd}

* bias stand-in
iblim vdda_bias ib_lim 20u
ibdcl vdda_bias ib_dcl 20u

* control from kit cells, reset held until trel
vpdn pdn_in 0 0
xpdn pdn pdn_in vddd 0 sg13g2_buf_1
xpdnb pdn_b pdn_in vddd 0 sg13g2_inv_1
vrst rst_in 0 pulse({vdd} 0 {trel} 100p 100p 1 2)
xrst pk_rst rst_in vddd 0 sg13g2_buf_1
xrstb pk_rst_b rst_in vddd 0 sg13g2_inv_1

* tia stand-in, 400 ohm output, light pulls tia_out down
vto1 to1 0 {vtia}
vto2 to2 to1 pwl(0 0 {trel} 0 {trel+1n} {-ioff*kua})
vto3 to_src to2 pulse(0 {-iamp*kua} {trel} 1n 1n 3n 8n)
rto to_src tia_out 400
vtr tr_src 0 {vtia}
rtr tr_src tia_ref 400

xdcl vdda_dcl 0 pdn pdn_b pk_rst pk_rst_b ib_dcl tia_out tia_ref ls_p ls_n outp outn rbus rbus amebrx_dcl

* test offset between ls_n and the limiter input
voff inn_lim ls_n pwl(0 {voffset} {tstep} {voffset} {tstep+100p} {voffset+20m})
xlim vdda_lim 0 pdn pdn_b ib_lim ls_p inn_lim outp outn amebrx_lim

* slicer stand-in, one 35 um2 input device a side
xslp vdda_bias outp slt 0 sg13_lv_nmos w=35u l=1u ng=4
xsln vdda_bias outn slt 0 sg13_lv_nmos w=35u l=1u ng=4
islt slt 0 100u

.control
set num_threads=1
save v(tia_out) v(ls_p) v(ls_n) v(inn_lim) v(outp) v(outn) v(xdcl.vpk_p) v(xdcl.vpk_n) v(rbus) i(vlim) i(vdcl)

* burst of 20..50 uA with the 20 mV offset from the start
tran 20p 2.5u
meas tran rst_ls_p find v(ls_p) at=290n
meas tran rst_outp find v(outp) at=290n
meas tran rst_outn find v(outn) at=290n
meas tran rst_vpk_p find v(xdcl.vpk_p) at=290n
meas tran rst_vpk_n find v(xdcl.vpk_n) at=290n
let lsd = v(ls_p) - v(ls_n)
let lcen = v(ls_p) - v(inn_lim)
meas tran burst_shift avg lsd from=2.42u to=2.5u
meas tran burst_center avg lcen from=2.42u to=2.5u
meas tran burst_tia_pp pp v(tia_out) from=2.42u to=2.5u
meas tran burst_ls_pp pp v(ls_p) from=2.42u to=2.5u
meas tran burst_vpk_p avg v(xdcl.vpk_p) from=2.42u to=2.5u
meas tran burst_vpk_n avg v(xdcl.vpk_n) from=2.42u to=2.5u
meas tran burst_outp_max max v(outp) from=2.42u to=2.5u
meas tran burst_outn_max max v(outn) from=2.42u to=2.5u
meas tran burst_ilim avg i(vlim) from=2.42u to=2.5u
meas tran burst_idcl avg i(vdcl) from=2.42u to=2.5u
let burst_shift_mv = burst_shift*1e3
let burst_center_mv = burst_center*1e3
let burst_ls_pp_mv = burst_ls_pp*1e3
let burst_tia_pp_mv = burst_tia_pp*1e3
let lim_idd_ma = -burst_ilim*1e3
let dcl_idd_ma = -burst_idcl*1e3
echo "rst_ls_p_v = $&rst_ls_p"
echo "rst_outp_v = $&rst_outp"
echo "rst_outn_v = $&rst_outn"
echo "rst_vpk_p_v = $&rst_vpk_p"
echo "rst_vpk_n_v = $&rst_vpk_n"
echo "burst_tia_pp_mv = $&burst_tia_pp_mv"
echo "burst_ls_pp_mv = $&burst_ls_pp_mv"
echo "burst_shift_mv = $&burst_shift_mv"
echo "burst_center_mv = $&burst_center_mv"
echo "burst_vpk_p_v = $&burst_vpk_p"
echo "burst_vpk_n_v = $&burst_vpk_n"
echo "burst_outp_max_v = $&burst_outp_max"
echo "burst_outn_max_v = $&burst_outn_max"
echo "lim_idd_ma = $&lim_idd_ma"
echo "dcl_idd_ma = $&dcl_idd_ma"

* level shift averaged over each 8 ns period
let nper = 275
let shift = vector(nper)
let k = 0
while k < nper
  let t1 = 300n + k*8n
  let t2 = t1 + 8n
  meas tran period_avg avg lsd from=$&t1 to=$&t2
  let shift[k] = period_avg
  echo "$&t1 $&period_avg" >> burst_shift.txt
  let k = k + 1
end
let final = mean(shift[nper-10,nper-1])
let delta = final - shift[0]
let k = 0
let acq = 0
let over = 0
while k < nper
  if abs(shift[k] - final) > 0.02*abs(delta)
    let acq = (k + 1)*8
  end
  let excess = (shift[k] - final)/delta
  if excess > over
    let over = excess
  end
  let k = k + 1
end
let burst_overshoot_pct = over*100
echo "burst_acquire_ns = $&acq"
echo "burst_overshoot_pct = $&burst_overshoot_pct"

* 1010 of 30 uA from dark, then a 20 mV offset step
alterparam ioff=0
alterparam voffset=0
alterparam tstep=2.004u
reset
tran 20p 4.5u
let lsd = v(ls_p) - v(ls_n)
let nper = 525
let shift = vector(nper)
let k = 0
while k < nper
  let t1 = 300n + k*8n
  let t2 = t1 + 8n
  meas tran period_avg avg lsd from=$&t1 to=$&t2
  let shift[k] = period_avg
  echo "$&t1 $&period_avg" >> step_shift.txt
  let k = k + 1
end
let kstep = 213
let before = mean(shift[kstep-10,kstep-1])
let final = mean(shift[nper-10,nper-1])
let delta = final - before
let over = 0
let settle = 0
let k = kstep
while k < nper
  let excess = (shift[k] - final)/delta
  if excess > over
    let over = excess
  end
  if abs(shift[k] - final) > 0.02*abs(delta)
    let settle = (k + 1 - kstep)*8
  end
  let k = k + 1
end
let step_mv = delta*1e3
let overshoot_pct = over*100
echo "step_shift_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle"
.endc
.end
