amebrx_tia small-signal transimpedance, bandwidth and loop stability

vdd vdda 0 {vdd}
vss vssa 0 0
vpdn pdn 0 0
vpdn_b pdn_b 0 {vdd}

xbias vdda vssa pdn pdn_b pdn ib_tia ib_lim ib_dcl ib_slc ib_dac bias_pg bias_z amebrx_bias

* photodiode
cpd sum_sig 0 3.5p
ipd 0 sum_sig dc 0 ac 0

* loop breaks at the feedback resistors, all zero at dc
vbrk_sig fb_sig tia_out dc 0 ac 0
ibrk_sig 0 tia_out dc 0 ac 0
vbrk_dum fb_dum tia_ref dc 0 ac 0
ibrk_dum 0 tia_ref dc 0 ac 0

xtia vdda vssa pdn pdn_b ib_tia sum_sig sum_dum tia_out tia_ref fb_sig fb_dum amebrx_tia

* trim code 10000
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vc4b c4b 0 0
vc3b c3b 0 {vdd}
vc2b c2b 0 {vdd}
vc1b c1b 0 {vdd}
vc0b c0b 0 {vdd}
xdac vdda vssa pdn pdn_b ib_dac sum_sig sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac

* level shifter with the detectors held in reset, and the limiter and slicer as its load
vrst pk_rst 0 {vdd}
vrst_b pk_rst_b 0 0
xdcl vdda vssa pdn pdn_b pk_rst pk_rst_b ib_dcl tia_out tia_ref ls_p ls_n lim_outp lim_outn rbus rbus amebrx_dcl
xlim vdda vssa pdn pdn_b ib_lim ls_p ls_n lim_outp lim_outn amebrx_lim
xslicer vdda vssa vdda vssa pdn pdn_b ib_slc lim_outp lim_outn dout amebrx_slicer
cdout dout 0 50f

.control
set num_threads=1

op
let sum_v = v(sum_sig)
let out_v = v(tia_out)
let out_diff = 1000*(v(tia_out) - v(tia_ref))
echo "sum_sig_v = $&sum_v"
echo "tia_out_v = $&out_v"
echo "out_diff_mv = $&out_diff"

* transimpedance, tia_out - tia_ref over the photocurrent
alter @ipd[acmag] = 1
ac dec 40 100k 20g
let zt = v(tia_out) - v(tia_ref)
let zt_db = vdb(zt)
set wr_singlescale
set wr_vecnames
wrdata tia_ac.txt zt_db
let zt_lf = -1
meas ac zt_lf find zt_db at=1meg
if zt_lf > 0
  echo "zt_dbohm = $&zt_lf"
  let zt_edge = zt_lf - 3
  let f3db = -1
  meas ac f3db when zt_db=zt_edge fall=1
  if f3db > 0
    let bw = f3db/1e6
    echo "bw_mhz = $&bw"
  end
end

* amplifier alone, gate to drain with r_f and the level shifter as load
let av_db = db(v(tia_out)/v(sum_sig))
let av_lf = -1000
meas ac av_lf find av_db at=1meg
if av_lf > -1000
  let amp_gain = 10^(av_lf/20)
  echo "amp_gain = $&amp_gain"
  let av_edge = av_lf - 3
  let f_amp = -1
  meas ac f_amp when av_db=av_edge fall=1
  if f_amp > 0
    let f_amp_mhz = f_amp/1e6
    echo "amp_pole_mhz = $&f_amp_mhz"
  end
end
alter @ipd[acmag] = 0

* loop gain by middlebrook's double injection at each break. tv is the
* voltage ratio with the series source driven, ti the current ratio with the
* shunt source driven, and t = (tv ti - 1)/(tv + ti + 2).
let pm_sig = -1000
let pm_dum = -1000

* signal loop
alter @vbrk_sig[acmag] = 1
ac dec 40 100k 20g
let tv = -v(tia_out)/v(fb_sig)
alter @vbrk_sig[acmag] = 0
alter @ibrk_sig[acmag] = 1
ac dec 40 100k 20g
let i_fwd = -i(vbrk_sig)
let ti = (1 - i_fwd)/i_fwd
let t = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let t_db = vdb(t)
let t_ph = cph(t)*180/pi
let fc_sig = -1
meas ac fc_sig when t_db=0 fall=1
if fc_sig > 0
  meas ac t0_sig find t_db at=1meg
  meas ac ph_sig find t_ph at=fc_sig
  let fc = fc_sig/1e6
  let ac1.pm_sig = 180 + ph_sig
  echo "a0_sig_db = $&t0_sig"
  echo "fc_sig_mhz = $&fc"
  echo "pm_sig_deg = $&ac1.pm_sig"
end
alter @ibrk_sig[acmag] = 0

* dummy loop
alter @vbrk_dum[acmag] = 1
ac dec 40 100k 20g
let tv = -v(tia_ref)/v(fb_dum)
alter @vbrk_dum[acmag] = 0
alter @ibrk_dum[acmag] = 1
ac dec 40 100k 20g
let i_fwd = -i(vbrk_dum)
let ti = (1 - i_fwd)/i_fwd
let t = (ac4.tv*ti - 1)/(ac4.tv + ti + 2)
let t_db = vdb(t)
let t_ph = cph(t)*180/pi
let fc_dum = -1
meas ac fc_dum when t_db=0 fall=1
if fc_dum > 0
  meas ac t0_dum find t_db at=1meg
  meas ac ph_dum find t_ph at=fc_dum
  let fc = fc_dum/1e6
  let ac1.pm_dum = 180 + ph_dum
  echo "a0_dum_db = $&t0_dum"
  echo "fc_dum_mhz = $&fc"
  echo "pm_dum_deg = $&ac1.pm_dum"
end

* smaller margin, only when both loops were measured
setplot ac1
if pm_sig > -1000
  if pm_dum > -1000
    let pm_min = pm_sig
    if pm_dum < pm_sig
      let pm_min = pm_dum
    end
    echo "pm_deg = $&pm_min"
  end
end
.endc

.end
