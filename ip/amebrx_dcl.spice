.subckt amebrx_dcl vdda vssa pdn pdn_b pk_rst pk_rst_b ib tia_out tia_ref ls_p ls_n lim_outp lim_outn
+ rbus fb_rbus

* bias reference
xref ib ib sref vssa sg13_lv_nmos w=4u l=0.5u ng=1  ; 20 uA finger, as in the limiter's tails
xrefsw sref pdn_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1  ; 1 um of switch per 20 uA
xoff ib pdn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1  ; holds the mirror gates at vssa in power-down

* level shifter
* A_f sinks its current at a tap near the top of the upper leg, so its drains sit
* 0.19 to 0.33 V above the level-shifter outputs and it stays saturated with the
* held peaks at the limited level.
xtopp ltp pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8  ; 51 ohm on
xtopn ltn pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8  ; matched to topp
xr1ap ltp tap_p vssa rppd w=2u l=0.9u  ; 150 ohm, with the switch 0.26 of the upper leg
xr1an ltn tap_n vssa rppd w=2u l=0.9u  ; matched to r1ap
xr1bp tap_p ls_p vssa rppd w=2u l=4.15u  ; 575 ohm, the upper leg stays at 775 ohm
xr1bn tap_n ls_n vssa rppd w=2u l=4.15u  ; matched to r1bp
xr2p ls_p tia_out vssa rppd w=2u l=3.6u  ; 500 ohm, 300 ohm at ls and 0.61 from tia_out
xr2n ls_n tia_ref vssa rppd w=2u l=3.6u  ; matched to r2p

* feedback transconductor
* crossed drains, a higher vpk_p raises ls_p against ls_n
xafp tap_n vpk_p aft vssa sg13_lv_nmos w=400u l=0.5u ng=40  ; 0.3 mV a device, l=0.5u keeps the length mismatch small
xafn tap_p vpk_n aft vssa sg13_lv_nmos w=400u l=0.5u ng=40  ; matched to afp
xaft aft ib afu vssa sg13_lv_nmos w=160u l=0.5u ng=40  ; 800 uA, 0.7 from vpk to ls at the tap
xafsw afu pdn_b vssa vssa sg13_lv_nmos w=40u l=0.13u ng=8  ; switch

* peak detectors
xfp fdp lim_outp fsp vssa sg13_lv_nmos w=10u l=3u ng=2  ; 0.7 mV sigma, 50 fF on lim_outp, vgs 0.12 V at ff_hot
xfn fdn lim_outn fsn vssa sg13_lv_nmos w=10u l=3u ng=2  ; matched to fp
xfpsw fdp pdn vdda vdda sg13_lv_pmos w=1u l=0.13u  ; off in power-down, when the limiter outputs sit at vdda and rbus at vssa
xfnsw fdn pdn vdda vdda sg13_lv_pmos w=1u l=0.13u  ; matched to fpsw
xrpkp fsp vpk_p vssa rppd w=0.5u l=107u  ; 55 kohm
xrpkn fsn vpk_n vssa rppd w=0.5u l=107u  ; matched to rpkp
* 1.26 pF and 0.9 pF of A_f gate give 119 ns with R_pk. p_post is about 2 pi 300 MHz
* with the tap node and A is about 26; with A up 30% and R_pk C_pk down 20%,
* (p_post - p_pk)^2 >= 4 A p_post p_pk asks for at least 74 ns, 92 ns nominal.
xcpkp vpk_p vssa cap_cmim w=29u l=29u
xcpkn vpk_n vssa cap_cmim w=29u l=29u
xdisp vpk_p dsm vssa pdn_b amebrx_dcl_sink  ; 0.2 uA at tt, 0.15 mV sigma at vpk
xdisn vpk_n dsm vssa pdn_b amebrx_dcl_sink  ; matched to disp
* transmission gates, as the reset level moves from 0.58 to 0.82 V over the corners
xrstp vpk_p pk_rst rbus vssa sg13_lv_nmos w=8u l=0.13u
xrstn vpk_n pk_rst rbus vssa sg13_lv_nmos w=8u l=0.13u
xrstpp vpk_p pk_rst_b rbus vdda sg13_lv_pmos w=16u l=0.13u
xrstnp vpk_n pk_rst_b rbus vdda sg13_lv_pmos w=16u l=0.13u

* discharge and margin currents
* Every current below is a count of equal fingers: 1 uA pmos fingers of 2u/2u, and
* nmos fingers of 1u/10u that carry 1.5 uA in the diode and 0.2 uA in a stack of eight at tt.
xdc dcp ib dcu vssa sg13_lv_nmos w=4u l=0.5u ng=1  ; same finger as ref, 23 uA at tt with its higher drain
xdcsw dcu pdn_b vssa vssa sg13_lv_nmos w=1u l=0.13u  ; switch
xdpd dcp dcp vdda vdda sg13_lv_pmos w=40u l=2u ng=20  ; 20 fingers
xdpoff dcp pdn_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; holds the pmos gates at vdda in power-down
xdps dsm dcp vdda vdda sg13_lv_pmos w=40u l=2u ng=20  ; 20 uA charges the diode's 2.4 pF of fingers within 50 ns at power-up
xdpm cm dcp vdda vdda sg13_lv_pmos w=2u l=2u ng=1  ; 1 uA margin current
xdsd dsm dsm dsu vssa sg13_lv_nmos w=15u l=10u ng=15  ; 15 fingers, 0.2 uA in each stack at tt
xdsdsw dsu pdn_b vssa vssa sg13_lv_nmos w=2u l=0.13u  ; switch
xdsoff dsm pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; holds the sinks off in power-down

* reset level
* The limiter output's common mode is its dark level whatever its differential state,
* because its loads are equal and carry the whole tail. The margin current lifts the
* averaging node by half the averaging resistance. That resistance is rppd, which
* moves little with temperature, so the margin stays within 6 to 12 mV over the corners
* while the output swing follows stage 3's rsil loads.
xcmp lim_outp cm vssa rppd w=2u l=140.24u  ; 18.2 kohm, 38 of stage 3's loads at tt, under 3% off its gain
xcmn lim_outn cm vssa rppd w=2u l=140.24u  ; matched to cmp
* Sixteen detectors in one. Its 2.3 to 4.4 uA bring the reset level down from where
* the limiter's unbiased outputs leave it within 250 ns of power-up.
xfr vdda cm fr vssa sg13_lv_nmos w=160u l=3u ng=32  ; 16 followers
xrpkr fr vrst vssa rppd w=8u l=107u  ; 16 R_pk in parallel
xdisr vrst dsm disr vssa sg13_lv_nmos w=2u l=10u ng=2  ; 2 diode fingers, 16 stacks
xdisrsw disr pdn_b vssa vssa sg13_lv_nmos w=1u l=0.13u  ; switch

* reset buffer
* runs only while pk_rst is asserted
* fb_rbus is xbin2's gate. It is tied to rbus one level up, so a testbench can
* break the buffer's loop there without moving the operating point.
* The cascodes hold both input devices at the same drain voltage, and the long pmos
* mirror keeps the offset from bd1 against rbus within 0.7 mV over the corners.
xbin1 bc1 vrst bt vssa sg13_lv_nmos w=30u l=1u ng=6  ; 30 um2 for 1 mV offset, l=1u for headroom at a 0.58 V input
xbin2 bc2 fb_rbus bt vssa sg13_lv_nmos w=30u l=1u ng=6  ; matched to bin1
xbc1 bd1 cm bc1 vssa sg13_lv_nmos w=30u l=0.5u ng=6  ; cascode, its gate on the averaging node
xbc2 rbus cm bc2 vssa sg13_lv_nmos w=30u l=0.5u ng=6  ; matched to bc1
xbp1 bd1 bd1 vdda vdda sg13_lv_pmos w=64u l=2u ng=8  ; vsg near vdda minus the reset level
xbp2 rbus bd1 vdda vdda sg13_lv_pmos w=64u l=2u ng=8  ; matched to bp1
xbt bt ib btu vssa sg13_lv_nmos w=12u l=0.5u ng=3  ; 60 uA, so a follower driven hard by an offset moves rbus by only 4 mV
xbten btu pk_rst btv vssa sg13_lv_nmos w=6u l=0.13u ng=1  ; enable
xbtsw btv pdn_b vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1  ; switch
xbpoff bd1 pdn_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; holds the mirror off in power-down
* Holds both C_pk at vssa in power-down. Left floating, they are lifted above vdda
* through A_f's gate capacitance when its tail node follows the level shifter up at
* power-up.
xrbusoff rbus pdn vssa vssa sg13_lv_nmos w=1u l=0.13u

.ends

* discharge sink, a stack of eight diode fingers
.subckt amebrx_dcl_sink d g vssa en
xs1 d g s1 vssa sg13_lv_nmos w=1u l=10u
xs2 s1 g s2 vssa sg13_lv_nmos w=1u l=10u
xs3 s2 g s3 vssa sg13_lv_nmos w=1u l=10u
xs4 s3 g s4 vssa sg13_lv_nmos w=1u l=10u
xs5 s4 g s5 vssa sg13_lv_nmos w=1u l=10u
xs6 s5 g s6 vssa sg13_lv_nmos w=1u l=10u
xs7 s6 g s7 vssa sg13_lv_nmos w=1u l=10u
xs8 s7 g s8 vssa sg13_lv_nmos w=1u l=10u
xsw s8 en vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends
