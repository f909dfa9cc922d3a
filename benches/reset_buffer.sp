amebrx reset buffer loop gain testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvssa vssa 0 0

* photodiode, dark
cpd pd 0 3.5p
idark 0 pd 10n

* loop break at xbin2's gate, zero at dc
vbrk fb_rbus rbus dc 0 ac 0
ibrk 0 rbus dc 0 ac 0

* channel with the detectors held in reset
xbias vdda vssa off on off ib_tia ib_lim ib_dcl ib_slc ib_dac bias_pg bias_z amebrx_bias
xdac vdda vssa off on ib_dac pd sum_dum on off off off off off on on on on amebrx_dac
xtia vdda vssa off on ib_tia pd sum_dum tia_out tia_ref tia_out tia_ref amebrx_tia
xdcl vdda vssa off on on off ib_dcl tia_out tia_ref ls_p ls_n lim_outp lim_outn rbus fb_rbus amebrx_dcl
xlim vdda vssa off on ib_lim ls_p ls_n lim_outp lim_outn amebrx_lim
xslicer vdda vssa vdda vssa off on ib_slc lim_outp lim_outn dout amebrx_slicer
cdout dout 0 50f
cw_tia_out tia_out 0 15f
cw_tia_ref tia_ref 0 15f
cw_outp lim_outp 0 20f
cw_outn lim_outn 0 20f
voff off 0 0
von on 0 {vdd}

.control
set num_threads=1

op
let rbus_v = v(rbus)
let offset_mv = 1000*(v(rbus) - v(xdcl.vrst))
echo "rbus_v = $&rbus_v"
echo "offset_mv = $&offset_mv"

* middlebrook's double injection, as in tia_ac. tv is the voltage ratio with
* the series source driven, ti the current ratio with the shunt source driven,
* and t = (tv ti - 1)/(tv + ti + 2).
alter @vbrk[acmag] = 1
ac dec 40 10k 5g
let tv = -v(rbus)/v(fb_rbus)
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 40 10k 5g
let i_fwd = -i(vbrk)
let ti = (1 - i_fwd)/i_fwd
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = vdb(t)
let t_deg = cph(t)*180/pi
set wr_singlescale
set wr_vecnames
wrdata reset_buffer.txt t_db t_deg

let ugf = -1
meas ac ugf when t_db=0 fall=1
if ugf > 0
  meas ac t_lf find t_db at=100k
  meas ac phase_at_ugf find t_deg at=ugf
  let loop_gain_db = t_lf
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  echo "loop_gain_db = $&loop_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end

* gain margin, from the highest loop gain anywhere past -180 degrees
let past = t_deg lt -180
let t_past = t_db*past - 1000*(1 - past)
let t_past_max = vecmax(t_past)
if t_past_max > -1000
  let gain_margin_db = -t_past_max
  echo "gain_margin_db = $&gain_margin_db"
end
.endc
.end
