amebrx rejection of the photodiode's return and the supplies testbench

vvdda vdda 0 dc {vdd} ac 0
vvssa vssa 0 dc 0 ac 0
vpdn pdn 0 0
vpdn_b pdn_b 0 {vdd}
vrst pk_rst 0 {vdd}
vrst_b pk_rst_b 0 0

* photodiode return, the node on the far side of its capacitance
vreturn pd_return 0 dc 0 ac 0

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

* channel as drawn, detectors held in reset
cpd sum_sig pd_return 3.5p
ipd pd_return sum_sig dc 0 ac 0
xbias vdda vssa pdn pdn_b ib_tia ib_lim ib_dcl ib_slc ib_dac amebrx_bias
xdac vdda vssa pdn pdn_b ib_dac sum_sig sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac
xtia vdda vssa pdn pdn_b ib_tia sum_sig sum_dum tia_out tia_ref tia_out tia_ref amebrx_tia
xdcl vdda vssa pdn pdn_b pk_rst pk_rst_b ib_dcl tia_out tia_ref ls_p ls_n lim_outp lim_outn rbus rbus amebrx_dcl
xlim vdda vssa pdn pdn_b ib_lim ls_p ls_n lim_outp lim_outn amebrx_lim
xslicer vdda vssa pdn pdn_b ib_slc lim_outp lim_outn dout amebrx_slicer
cdout dout 0 50f
cw_tia_out tia_out vssa 15f
cw_tia_ref tia_ref vssa 15f
cw_outp lim_outp vssa 20f
cw_outn lim_outn vssa 20f

* The same channel with a capacitance matched to the photodiode's on the dummy's input,
* its bottom plate on the photodiode's return. It is a trial and is not in the macro.
cpd_m sum_sig_m pd_return 3.5p
ipd_m pd_return sum_sig_m dc 0 ac 0
xcdum sum_dum_m pd_return cap_cmim w=48.3u l=48.3u  ; 3.5 pF at typical
xbias_m vdda vssa pdn pdn_b ib_tia_m ib_lim_m ib_dcl_m ib_slc_m ib_dac_m amebrx_bias
xdac_m vdda vssa pdn pdn_b ib_dac_m sum_sig_m sum_dum_m c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac
xtia_m vdda vssa pdn pdn_b ib_tia_m sum_sig_m sum_dum_m tia_out_m tia_ref_m tia_out_m tia_ref_m amebrx_tia
xdcl_m vdda vssa pdn pdn_b pk_rst pk_rst_b ib_dcl_m tia_out_m tia_ref_m ls_p_m ls_n_m lim_outp_m lim_outn_m
+ rbus_m rbus_m amebrx_dcl
xlim_m vdda vssa pdn pdn_b ib_lim_m ls_p_m ls_n_m lim_outp_m lim_outn_m amebrx_lim
xslicer_m vdda vssa pdn pdn_b ib_slc_m lim_outp_m lim_outn_m dout_m amebrx_slicer
cdout_m dout_m 0 50f
cw_tia_out_m tia_out_m vssa 15f
cw_tia_ref_m tia_ref_m vssa 15f
cw_outp_m lim_outp_m vssa 20f
cw_outn_m lim_outn_m vssa 20f

.control
set num_threads=1

* transimpedance at 125 MHz
alter @ipd[acmag] = 1
alter @ipd_m[acmag] = 1
ac lin 1 125meg 125meg
let zt = mag(v(tia_out) - v(tia_ref))
let zt_m = mag(v(tia_out_m) - v(tia_ref_m))
let zt_dbohm = db(zt)
let zt_matched_dbohm = db(zt_m)
echo "zt_dbohm = $&zt_dbohm"
echo "zt_matched_dbohm = $&zt_matched_dbohm"
set zt = "$&zt"
set zt_m = "$&zt_m"
alter @ipd[acmag] = 0
alter @ipd_m[acmag] = 0

* 1 mV on each source in turn, read at the input as the differential output over zt
foreach disturbance return vssa vdda
  alter @v{$disturbance}[acmag] = 1m
  ac lin 1 125meg 125meg
  let in_ua = 1e6*mag(v(tia_out) - v(tia_ref))/$zt
  let in_m_ua = 1e6*mag(v(tia_out_m) - v(tia_ref_m))/$zt_m
  echo "{$disturbance}_ua_per_mv = $&in_ua"
  echo "{$disturbance}_matched_ua_per_mv = $&in_m_ua"
  alter @v{$disturbance}[acmag] = 0
end

* photodiode returned to vssa
alter @vreturn[acmag] = 1m
alter @vvssa[acmag] = 1m
ac lin 1 125meg 125meg
let in_ua = 1e6*mag(v(tia_out) - v(tia_ref))/$zt
let in_m_ua = 1e6*mag(v(tia_out_m) - v(tia_ref_m))/$zt_m
echo "returned_ua_per_mv = $&in_ua"
echo "returned_matched_ua_per_mv = $&in_m_ua"
alter @vreturn[acmag] = 0
alter @vvssa[acmag] = 0

* input-referred noise over 175 MHz, as in tia_noise, without and with the matched capacitance
alter @ipd[acmag] = 1
noise v(xlim.s1p, xlim.s1n) ipd dec 20 10k 175meg
let in_rms_na = inoise_total*1e9
echo "in_rms_na = $&in_rms_na"
alter @ipd[acmag] = 0
alter @ipd_m[acmag] = 1
noise v(xlim_m.s1p, xlim_m.s1n) ipd_m dec 20 10k 175meg
let in_matched_rms_na = inoise_total*1e9
echo "in_matched_rms_na = $&in_matched_rms_na"
.endc
.end
