.subckt amebrx_dcl vdda vssa pdn pdn_b pk_rst pk_rst_b ib tia_out tia_ref ls_p ls_n lim_outp lim_outn

* bias reference
* one 4 um finger at l=0.5u per 20 uA, as in the limiter, so the replica tracks its tails
xref ib ib sref vssa sg13_lv_nmos w=4u l=0.5u ng=1
* 1 um of switch per 20 uA
xrefsw sref pdn_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* holds the mirror gates at vssa in power-down
xoff ib pdn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1

* level shifter
* 51 ohm on, counted in the 770 ohm upper leg
xtopp ltp pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8
xtopn ltn pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8
* 719 ohm rather than 900 ohm, because the transconductor sinks 120 uA a side at ls
xr1p ltp ls_p vssa rppd w=2u l=5.3u
xr1n ltn ls_n vssa rppd w=2u l=5.3u
* 500 ohm, 300 ohm at ls and 0.61 from tia_out
xr2p ls_p tia_out vssa rppd w=2u l=3.6u
xr2n ls_n tia_ref vssa rppd w=2u l=3.6u

* feedback transconductor
* crossed drains, a higher vpk_p raises ls_p against ls_n
* gm/id 23 near weak inversion for gm and noise, l=0.25u for a low vgs at ss_cold
xafp ls_n vpk_p afsp vssa sg13_lv_nmos w=120u l=0.25u ng=12
xafn ls_p vpk_n afsn vssa sg13_lv_nmos w=120u l=0.25u ng=12
* 60 ohm, 0.93 from vpk to ls with the 400 ohm tia output
xrsp afsp aft vssa rppd w=4u l=0.66u
xrsn afsn aft vssa rppd w=4u l=0.66u
* 240 uA, covers the 20 mV offset plus the middle of a 50 uA burst
xaft aft ib afu vssa sg13_lv_nmos w=48u l=0.5u ng=12
xafsw afu pdn_b vssa vssa sg13_lv_nmos w=12u l=0.13u ng=2

* peak detectors
* 35 um2 for 1.3 mV pair offset
xfp vdda lim_outp fsp vssa sg13_lv_nmos w=35u l=1u ng=4
xfn vdda lim_outn fsn vssa sg13_lv_nmos w=35u l=1u ng=4
* 55 kohm with 2.0 pF is 110 ns. p_post is 2 pi 334 MHz (stages at 1.08, 1.23 and 1.08 GHz,
* ls node at 2.97 GHz) and A = 38.7 x 0.87 x 0.93 = 31.5. With A up 30% and R_pk C_pk down 20%,
* (p_post - p_pk)^2 >= 4 A p_post p_pk asks for at least 79 ns, so 99 ns nominal.
xrpkp fsp vpk_p vssa rppd w=0.5u l=107u
xrpkn fsn vpk_n vssa rppd w=0.5u l=107u
xcpkp vpk_p vssa cap_cmim w=36.5u l=36.5u
xcpkn vpk_n vssa cap_cmim w=36.5u l=36.5u
* 0.1 uA, droops 1.4 mV in a 7-bit run
xdisp vpk_p bsm disp vssa sg13_lv_nmos w=1u l=2u
xdisn vpk_n bsm disn vssa sg13_lv_nmos w=1u l=2u
xdispsw disp pdn_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xdisnsw disn pdn_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
* transmission gates, as the reset level moves from 0.58 to 0.96 V over the corners. They are
* wide because an offset can drive one follower hard during reset.
xrstp vpk_p pk_rst rbus vssa sg13_lv_nmos w=8u l=0.13u
xrstn vpk_n pk_rst rbus vssa sg13_lv_nmos w=8u l=0.13u
xrstpp vpk_p pk_rst_b rbus vdda sg13_lv_pmos w=16u l=0.13u
xrstnp vpk_n pk_rst_b rbus vdda sg13_lv_pmos w=16u l=0.13u

* discharge current
* 5 uA, a narrow finger of the reference
xsm1 smp ib sm1u vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsm1sw sm1u pdn_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
* 10:1 down to 0.5 uA
xsmp1 smp smp vdda vdda sg13_lv_pmos w=10u l=1u ng=2
xsmp2 bsm smp vdda vdda sg13_lv_pmos w=1u l=1u
* 5:1 down to 0.1 uA in each discharge device
xsm2 bsm bsm sm2u vssa sg13_lv_nmos w=5u l=2u ng=1
xsm2sw sm2u pdn_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsmoff bsm pdn vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* reset level replica
* The detectors are reset to the level that a limiter output 20 mV above its dark value
* would leave on C_pk. A resistor and one tail finger copy the output stage, and a copy of
* the detector follows it at the same discharge current.
xreptop rtp pdn vdda vdda sg13_lv_pmos w=2u l=0.13u
* 13.2 kohm, puts vrep 19 mV above the limiter's dark output at tt
xrrep rtp vrep vssa rppd w=1u l=50.96u
* 25 kohm, brings the finger to the tails' 0.4 V drain voltage
xrrepx vrep repx vssa rppd w=1u l=96.8u
xrepi repx ib repu vssa sg13_lv_nmos w=4u l=0.5u ng=1
xrepsw repu pdn_b vssa vssa sg13_lv_nmos w=1u l=0.13u
* same follower, resistor and discharge device as a detector
xfr vdda vrep fsr vssa sg13_lv_nmos w=35u l=1u ng=4
xrpkr fsr vrst vssa rppd w=0.5u l=107u
xdisr vrst bsm disr vssa sg13_lv_nmos w=1u l=2u
xdisrsw disr pdn_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* reset buffer
* runs only while pk_rst is asserted
* 30 um2 for 1 mV offset, l=1u for headroom at a 0.58 V input
xbin1 bd1 vrst bt vssa sg13_lv_nmos w=30u l=1u ng=6
xbin2 rbus rbus bt vssa sg13_lv_nmos w=30u l=1u ng=6
* low vsg keeps the input pair saturated at a 0.96 V reset level
xbp1 bd1 bd1 vdda vdda sg13_lv_pmos w=48u l=0.5u ng=6
xbp2 rbus bd1 vdda vdda sg13_lv_pmos w=48u l=0.5u ng=6
* 60 uA, so a follower driven hard by an offset moves rbus by only 4 mV
xbt bt ib btu vssa sg13_lv_nmos w=12u l=0.5u ng=3
xbten btu pk_rst btv vssa sg13_lv_nmos w=6u l=0.13u ng=1
xbtsw btv pdn_b vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1

.ends
