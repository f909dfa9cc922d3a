amebrx reset buffer loop gain testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvssa vssa 0 0

* photodiode, dark
cpd pd 0 3.5p
idark 0 pd 10n

* channel with the detectors held in reset
xbias vdda vssa off on off ib_tia ib_lim ib_dcl ib_slc ib_dac bias_pg bias_z amebrx_bias
xdac vdda vssa off on ib_dac pd sum_dum on off off off off off on on on on amebrx_dac
xtia vdda vssa off on ib_tia pd sum_dum tia_out tia_ref tia_out tia_ref amebrx_tia
xdcl vdda vssa off on on off ib_dcl tia_out tia_ref ls_p ls_n lim_outp lim_outn amebrx_dcl
xlim vdda vssa off on ib_lim ls_p ls_n lim_outp lim_outn amebrx_lim
xslicer vdda vssa vdda vssa off on ib_slc lim_outp lim_outn dout amebrx_slicer
cdout dout 0 50f
cw_tia_out tia_out 0 15f
cw_tia_ref tia_ref 0 15f
cw_outp lim_outp 0 20f
cw_outn lim_outn 0 20f
voff off 0 0
von on 0 {vdd}

* A small current on the limiter's bias moves the common mode of its outputs, which the
* reset level follows, and nothing else that reaches the buffer. The buffer follows its
* input with H = T/(1 + T), so its loop gain is T = H/(1 - H).
iexcite 0 ib_lim dc 0 ac 1u

.control
set num_threads=1
ac dec 50 10k 500meg
let h = v(xdcl.rbus)/v(xdcl.vrst)
let t = h/(1 - h)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
let h_db = db(h)
let peaking_db = vecmax(h_db) - h_db[0]

let ugf = -1
meas ac ugf when t_db=0 fall=1
if ugf > 0
  let low_gain_db = t_db[0]
  meas ac phase_at_ugf find t_deg at=$&ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  echo "loop_gain_db = $&low_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "peaking_db = $&peaking_db"
end
.endc
.end
