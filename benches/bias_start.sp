amebrx bias start-up into the blocks it feeds
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* en, and the sequencer's pdn from a kit gate
ven en 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
xen pdn_in en vddd vssd sg13g2_inv_1

* control inputs as in amebrx_core, detectors in reset and the first search code 10000
xpdn_shift vdda vssa vddd vssd pdn_in pdn pdn_b amebrx_vdda_shifter
vrst pk_rst_in 0 {vdd}
xrst_shift vdda vssa vddd vssd pk_rst_in pk_rst pk_rst_b amebrx_vdda_shifter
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

* photodiode, dark
cpd pd 0 3.5p
idark 0 pd 10n

* channel as joined in amebrx_core, with an ammeter in every bias line and dac output
xbias vdda vssa pdn pdn_b pdn b_tia b_lim b_dcl b_slc b_dac bias_pg bias_z amebrx_bias
vm_tia b_tia ib_tia 0
vm_lim b_lim ib_lim 0
vm_dcl b_dcl ib_dcl 0
vm_slc b_slc ib_slc 0
vm_dac b_dac ib_dac 0
xdac vdda vssa pdn pdn_b ib_dac dac_sig dac_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac
vm_sig pd dac_sig 0
vm_dum sum_dum dac_dum 0
xtia vdda vssa pdn pdn_b ib_tia pd sum_dum tia_out tia_ref tia_out tia_ref amebrx_tia
xdcl vdda vssa pdn pdn_b pk_rst pk_rst_b ib_dcl tia_out tia_ref ls_p ls_n lim_outp lim_outn rbus rbus amebrx_dcl
xlim vdda vssa pdn pdn_b ib_lim ls_p ls_n lim_outp lim_outn amebrx_lim
xslicer vdda vssa vddd vssd pdn pdn_b ib_slc lim_outp lim_outn dout amebrx_slicer
cdout dout 0 50f

* estimated wire loads, as in amebrx_core
cw_tia_out tia_out vssa 15f
cw_tia_ref tia_ref vssa 15f
cw_outp lim_outp vssa 20f
cw_outn lim_outn vssa 20f
cw_dout dout vssa 10f

.control
set num_threads=1
save en i(vm_tia) i(vm_lim) i(vm_dcl) i(vm_slc) i(vm_dac) i(vm_sig) i(vm_dum)
tran 0.1n 1u

* a failed measure keeps its old value, so every result starts invalid
let ok = 1
let t_en = -1
let half = vecmax(v(en))/2
meas tran t_en when v(en)=$&half rise=1
if t_en lt 0
  let ok = 0
end

* settling is the last time a current lies outside 5% of its final value
let start = 0
foreach out tia lim dcl slc dac sig dum
  let i_$out = -1
  meas tran i_$out avg i(vm_$out) from=900n to=1u
  if i_$out le 0
    let ok = 0
  end
  let outside = abs(i(vm_$out) - i_$out) gt 0.05*i_$out
  let t_$out = vecmax(outside*time) - t_en
  if t_$out gt start
    let start = t_$out
  end
end

if ok gt 0
  foreach out tia lim dcl slc dac sig dum
    let value = i_$out*1e6
    let settle = t_$out*1e9
    echo "i_{$out}_ua = $&value"
    echo "t_{$out}_ns = $&settle"
  end
  let start_ns = start*1e9
  echo "start_ns = $&start_ns"
end
.endc
.end
