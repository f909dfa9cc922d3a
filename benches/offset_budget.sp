amebrx offsets outside the offset loop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvssa vssa 0 0
voff off 0 0
von on 0 {vdd}

* Front end and loop with both detectors on one node, the limiter's outputs shorted
* together at their common mode. A perfect loop then has equal A_f currents.
cpd pd 0 3.5p
idark 0 pd 10n
xbias vdda vssa off on off ib_tia ib_lim ib_dcl ib_slc ib_dac bias_pg bias_z amebrx_bias
xdac vdda vssa off on ib_dac pd sum_dum on off off off off off on on on on amebrx_dac
xtia vdda vssa off on ib_tia pd sum_dum tia_out tia_ref tia_out tia_ref amebrx_tia
xdcl vdda vssa off on off on ib_dcl tia_out tia_ref ls_p ls_n lim_out lim_out rbus rbus amebrx_dcl
xlim vdda vssa off on ib_lim ls_p ls_n lim_out lim_out amebrx_lim

* Slicer fed through the limiter's load resistor, stage 3's rsil, from a swept differential input.
* Its threshold is where both complementary outputs carry the same current.
xslicer vdda vssa vdda vssa off on ib_slc in_p in_n dout amebrx_slicer
cdout dout 0 50f
xsrc_p slc_p in_p vssa rsil w=2u l=136.5u
xsrc_n slc_n in_n vssa rsil w=2u l=136.5u
vcm cm 0 {vdd-0.3}
vdiff diff 0 0
ep slc_p cm diff 0 0.5
en slc_n cm diff 0 -0.5

.control
set num_threads=1

op
let detector_offset_mv = 1000*(v(xdcl.vpk_p) - v(xdcl.vpk_n))
let af_current = @n.xdcl.xafp.nsg13_lv_nmos[ids] - @n.xdcl.xafn.nsg13_lv_nmos[ids]
let loop_offset_mv = 1000*af_current/@n.xdcl.xafp.nsg13_lv_nmos[gm]
echo "detector_offset_mv = $&detector_offset_mv"
echo "loop_offset_mv = $&loop_offset_mv"

dc vdiff -0.008 0.008 0.0001
let balance = v(xslicer.o) - v(xslicer.ob)
let slicer_offset = 1
meas dc slicer_offset when balance=0
if slicer_offset < 1
  let slicer_offset_mv = 1000*slicer_offset
  echo "slicer_offset_mv = $&slicer_offset_mv"
end
.endc
.end
