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

* channel, detectors held in reset
cpd sum_sig pd_return 3.5p
ipd pd_return sum_sig dc 0 ac 0
xbias vdda vssa pdn pdn_b pdn ib_tia ib_lim ib_dcl ib_slc ib_dac bias_pg bias_z amebrx_bias
xdac vdda vssa pdn pdn_b ib_dac sum_sig sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac
xtia vdda vssa pdn pdn_b ib_tia sum_sig sum_dum tia_out tia_ref tia_out tia_ref amebrx_tia
xdcl vdda vssa pdn pdn_b pk_rst pk_rst_b ib_dcl tia_out tia_ref ls_p ls_n lim_outp lim_outn rbus rbus amebrx_dcl
xlim vdda vssa pdn pdn_b ib_lim ls_p ls_n lim_outp lim_outn amebrx_lim
xslicer vdda vssa vdda vssa pdn pdn_b ib_slc lim_outp lim_outn dout amebrx_slicer
cdout dout 0 50f
cw_tia_out tia_out vssa 15f
cw_tia_ref tia_ref vssa 15f
cw_outp lim_outp vssa 20f
cw_outn lim_outn vssa 20f

.control
set num_threads=1

* transimpedance at 125 MHz
alter @ipd[acmag] = 1
ac lin 1 125meg 125meg
let zt = mag(v(tia_out) - v(tia_ref))
let zt_dbohm = db(zt)
echo "zt_dbohm = $&zt_dbohm"
set zt = "$&zt"
alter @ipd[acmag] = 0

* 1 mV on each source in turn, read at the input as the differential output over zt
foreach disturbance return vssa vdda
  alter @v{$disturbance}[acmag] = 1m
  ac lin 1 125meg 125meg
  let in_ua = 1e6*mag(v(tia_out) - v(tia_ref))/$zt
  echo "{$disturbance}_ua_per_mv = $&in_ua"
  alter @v{$disturbance}[acmag] = 0
end

* photodiode returned to vssa
alter @vreturn[acmag] = 1m
alter @vvssa[acmag] = 1m
ac lin 1 125meg 125meg
let in_ua = 1e6*mag(v(tia_out) - v(tia_ref))/$zt
echo "returned_ua_per_mv = $&in_ua"
.endc
.end
