amebrx one bias core feeding two lanes, one of them asleep
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the bias core and both lanes' bias lines on vdda, each lane's blocks on their own source
vvdda vdda 0 {vdd}
vvdda_a vdda_a 0 {vdd}
vvdda_b vdda_b 0 {vdd}
vvddd vddd 0 {vdd}
vvddd_a vddd_a 0 {vdd}
vvddd_b vddd_b 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* Lane a and the core wake at 20 ns, lane b at 400 ns. Lane a's currents are taken
* before and after lane b wakes, and lane b's own draw while it sleeps.
ven_a en_a 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
ven_b en_b 0 pulse(0 {vdd} 400n 100p 100p 10u 20u)
xen_a a_pdn_in en_a vddd vssd sg13g2_inv_1
xen_b b_pdn_in en_b vddd vssd sg13g2_inv_1

* detectors in reset and the first search code 10000 in both lanes
vrst pk_rst_in 0 {vdd}
vc4 c4_in 0 {vdd}
vc3 c3_in 0 0
vc2 c2_in 0 0
vc1 c1_in 0 0
vc0 c0_in 0 0
xc4_buf c4 c4_in vddd vssd sg13g2_buf_1
xc4_inv c4b c4_in vddd vssd sg13g2_inv_1
xc3_buf c3 c3_in vddd vssd sg13g2_buf_1
xc3_inv c3b c3_in vddd vssd sg13g2_inv_1
xc2_buf c2 c2_in vddd vssd sg13g2_buf_1
xc2_inv c2b c2_in vddd vssd sg13g2_inv_1
xc1_buf c1 c1_in vddd vssd sg13g2_buf_1
xc1_inv c1b c1_in vddd vssd sg13g2_inv_1
xc0_buf c0 c0_in vddd vssd sg13g2_buf_1
xc0_inv c0b c0_in vddd vssd sg13g2_inv_1

* bias core with lane a's lines, which runs while lane a does
xbias vdda vssa a_pdn a_pdn_b a_pdn a_tia a_lim a_dcl a_slc a_dac pg z amebrx_bias

* lane a, with an ammeter in every bias line
xpdn_a vdda_a vssa vddd_a vssd a_pdn_in a_pdn a_pdn_b amebrx_vdda_shifter
xrst_a vdda_a vssa vddd_a vssd pk_rst_in a_pk_rst a_pk_rst_b amebrx_vdda_shifter
vm_a_tia a_tia a_ib_tia 0
vm_a_lim a_lim a_ib_lim 0
vm_a_dcl a_dcl a_ib_dcl 0
vm_a_slc a_slc a_ib_slc 0
vm_a_dac a_dac a_ib_dac 0
cpd_a a_pd 0 3.5p
idark_a 0 a_pd 10n
xdac_a vdda_a vssa a_pdn a_pdn_b a_ib_dac a_pd a_sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac
xtia_a vdda_a vssa a_pdn a_pdn_b a_ib_tia a_pd a_sum_dum a_tia_out a_tia_ref a_tia_out a_tia_ref amebrx_tia
xdcl_a vdda_a vssa a_pdn a_pdn_b a_pk_rst a_pk_rst_b a_ib_dcl a_tia_out a_tia_ref a_ls_p a_ls_n
+ a_lim_outp a_lim_outn a_rbus a_rbus amebrx_dcl
xlim_a vdda_a vssa a_pdn a_pdn_b a_ib_lim a_ls_p a_ls_n a_lim_outp a_lim_outn amebrx_lim
xslicer_a vdda_a vssa vddd_a vssd a_pdn a_pdn_b a_ib_slc a_lim_outp a_lim_outn a_dout amebrx_slicer
cdout_a a_dout 0 50f
cw_a_tia_out a_tia_out vssa 15f
cw_a_tia_ref a_tia_ref vssa 15f
cw_a_outp a_lim_outp vssa 20f
cw_a_outn a_lim_outn vssa 20f
cw_a_dout a_dout vssd 10f

* lane b, the same
xpdn_b vdda_b vssa vddd_b vssd b_pdn_in b_pdn b_pdn_b amebrx_vdda_shifter
xrst_b vdda_b vssa vddd_b vssd pk_rst_in b_pk_rst b_pk_rst_b amebrx_vdda_shifter
xlane_b vdda b_pdn pg z b_tia b_lim b_dcl b_slc b_dac amebrx_bias_lane
vm_b_tia b_tia b_ib_tia 0
vm_b_lim b_lim b_ib_lim 0
vm_b_dcl b_dcl b_ib_dcl 0
vm_b_slc b_slc b_ib_slc 0
vm_b_dac b_dac b_ib_dac 0
cpd_b b_pd 0 3.5p
idark_b 0 b_pd 10n
xdac_b vdda_b vssa b_pdn b_pdn_b b_ib_dac b_pd b_sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac
xtia_b vdda_b vssa b_pdn b_pdn_b b_ib_tia b_pd b_sum_dum b_tia_out b_tia_ref b_tia_out b_tia_ref amebrx_tia
xdcl_b vdda_b vssa b_pdn b_pdn_b b_pk_rst b_pk_rst_b b_ib_dcl b_tia_out b_tia_ref b_ls_p b_ls_n
+ b_lim_outp b_lim_outn b_rbus b_rbus amebrx_dcl
xlim_b vdda_b vssa b_pdn b_pdn_b b_ib_lim b_ls_p b_ls_n b_lim_outp b_lim_outn amebrx_lim
xslicer_b vdda_b vssa vddd_b vssd b_pdn b_pdn_b b_ib_slc b_lim_outp b_lim_outn b_dout amebrx_slicer
cdout_b b_dout 0 50f
cw_b_tia_out b_tia_out vssa 15f
cw_b_tia_ref b_tia_ref vssa 15f
cw_b_outp b_lim_outp vssa 20f
cw_b_outn b_lim_outn vssa 20f
cw_b_dout b_dout vssd 10f

.control
set num_threads=1
save i(vm_a_tia) i(vm_a_lim) i(vm_a_dcl) i(vm_a_slc) i(vm_a_dac)
+ i(vm_b_tia) i(vm_b_lim) i(vm_b_dcl) i(vm_b_slc) i(vm_b_dac)
+ i(vvdda_a) i(vvdda_b) i(vvddd_b) v(pg) v(z)
tran 0.2n 800n

* a failed measure keeps its old value, so every result starts invalid
let ok = 1
let shift = 0
foreach line tia lim dcl slc dac
  let alone_$line = -1
  let both_$line = -1
  let woken_$line = -1
  meas tran alone_$line avg i(vm_a_$line) from=350n to=400n
  meas tran both_$line avg i(vm_a_$line) from=750n to=800n
  meas tran woken_$line avg i(vm_b_$line) from=750n to=800n
  if alone_$line < 1u | both_$line < 1u | woken_$line < 1u
    let ok = 0
  end
  let move_$line = 100*abs(alone_$line - both_$line)/both_$line
  if move_$line > shift
    let shift = move_$line
  end
end

* lane b asleep: its blocks' supplies and whatever its lines carry
let sleep = 1
let sleep_d = 1
meas tran sleep avg i(vvdda_b) from=350n to=400n
meas tran sleep_d avg i(vvddd_b) from=350n to=400n
if sleep > 0.5 | sleep_d > 0.5
  let ok = 0
end
let sleep_ua = -1e6*(sleep + sleep_d)
foreach line tia lim dcl slc dac
  let line_b = 1
  meas tran line_b avg i(vm_b_$line) from=350n to=400n
  if line_b > 0.5
    let ok = 0
  end
  let sleep_ua = sleep_ua + 1e6*line_b
end

if ok > 0
  foreach line tia lim dcl slc dac
    let value = alone_$line*1e6
    let moved = move_$line
    echo "i_{$line}_ua = $&value"
    echo "shift_{$line}_pct = $&moved"
  end
  echo "shift_pct = $&shift"
  echo "sleep_ua = $&sleep_ua"
end
.endc
.end
