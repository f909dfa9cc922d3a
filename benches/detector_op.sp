amebrx detector operating point testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* channel in the dark, detectors held in reset and then released
cpd pd 0 3.5p
idark 0 pd 10n
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p ls_n amebrx_core
cdout dout 0 50f
vpdn pdn 0 0
vrst pk_rst 0 {vdd}
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* Front end and loop in the worst state of a burst for A_f. The signal TIA carries the
* burst's 50 uA on level, so the level-shifter nodes are at their lowest, and each
* detector follows a limiter output held at its limited high level by a limiter of its
* own, so both held peaks are at the highest level that a burst can leave on C_pk.
cpd_b pd_b 0 3.5p
ilight_b 0 pd_b 50u
xbias_b vdda vssa off on off ib_tia_b ib_lim_b ib_dcl_b ib_spare_b ib_dac_b bias_pg_b bias_z_b amebrx_bias
xdac_b vdda vssa off on ib_dac_b pd_b sum_dum_b on off off off off off on on on on amebrx_dac
xtia_b vdda vssa off on ib_tia_b pd_b sum_dum_b tia_out_b tia_ref_b tia_out_b tia_ref_b amebrx_tia
xdcl_b vdda vssa off on off on ib_dcl_b tia_out_b tia_ref_b ls_p_b ls_n_b high_p high_n rbus_b rbus_b amebrx_dcl
xlim_p vdda vssa off on ib_lim_b below above high_p low_p amebrx_lim
xlim_n vdda vssa off on ib_spare_b above below low_n high_n amebrx_lim
voff off 0 0
von on 0 {vdd}
vbelow below 0 0.7
vabove above 0 0.8

.control
set num_threads=1

* reset level, from the channel held in reset
op
let reset_level = (v(xrx.xdcl.vpk_p) + v(xrx.xdcl.vpk_n))/2
set reset_level = "$&reset_level"

* dark level of the released detectors, and A_f in the burst state
alter vrst dc 0
op
let dark_level = (v(xrx.xdcl.vpk_p) + v(xrx.xdcl.vpk_n))/2
let reset_margin_mv = 1000*($reset_level - dark_level)
let discharge_na = 1e9*@n.xrx.xdcl.xdisp.xs1.nsg13_lv_nmos[ids]
let held_peak = (v(xdcl_b.vpk_p) + v(xdcl_b.vpk_n))/2
let headroom_p = @n.xdcl_b.xafp.nsg13_lv_nmos[vds] - @n.xdcl_b.xafp.nsg13_lv_nmos[vdss]
let headroom_n = @n.xdcl_b.xafn.nsg13_lv_nmos[vds] - @n.xdcl_b.xafn.nsg13_lv_nmos[vdss]
let af_headroom_mv = 1000*min(headroom_p, headroom_n)
echo "reset_margin_mv = $&reset_margin_mv"
echo "discharge_na = $&discharge_na"
echo "held_peak_v = $&held_peak"
echo "af_headroom_mv = $&af_headroom_mv"
.endc
.end
