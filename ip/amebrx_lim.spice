.subckt amebrx_lim vdda vssa pdn pdn_b ib inp inn outp outn

* bias reference
* one 4 um finger at l=0.5u carries 20 uA here and in every tail
xref ib ib sref vssa sg13_lv_nmos w=4u l=0.5u ng=1
* 1 um of switch per 20 uA, so the reference sees the tails' 13 mV drop
xrefsw sref pdn_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* holds the tail gates at vssa in power-down
xoff ib pdn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1

* stage 1
* 1.13 kohm, 0.29 V at 260 uA
xr1p vdda s1p vssa rppd w=2u l=8.5u
xr1n vdda s1n vssa rppd w=2u l=8.5u
* l=0.2u for a low vgs, the input sits at 0.73 V at ss_cold
xm1p s1p inp t1 vssa sg13_lv_nmos w=42u l=0.2u ng=6
xm1n s1n inn t1 vssa sg13_lv_nmos w=42u l=0.2u ng=6
* 15 fF, about 0.8 of the pair's gate-drain overlap
xc1p inp s1n cap_cmim w=3.2u l=3.2u
xc1n inn s1p cap_cmim w=3.2u l=3.2u
* 520 uA
xt1 t1 ib u1 vssa sg13_lv_nmos w=104u l=0.5u ng=26
xs1 u1 pdn_b vssa vssa sg13_lv_nmos w=26u l=0.13u ng=4

* stage 2
* 774 ohm, 0.30 V at 390 uA
xr2p vdda s2p vssa rppd w=2u l=5.72u
xr2n vdda s2n vssa rppd w=2u l=5.72u
* gm/id 14.6 at 6.5 uA/um, l=0.16u for tail headroom at ss_cold
xm2p s2p s1p t2 vssa sg13_lv_nmos w=60u l=0.16u ng=6
xm2n s2n s1n t2 vssa sg13_lv_nmos w=60u l=0.16u ng=6
* 21 fF
xc2p s1p s2n cap_cmim w=3.7u l=3.7u
xc2n s1n s2p cap_cmim w=3.7u l=3.7u
* 780 uA
xt2 t2 ib u2 vssa sg13_lv_nmos w=152u l=0.5u ng=38
xs2 u2 pdn_b vssa vssa sg13_lv_nmos w=38u l=0.13u ng=6

* stage 3
* 510 ohm, 0.30 V at 580 uA, 0.97 GHz against slicer and detectors at ss_cold_bcs,
* where the TIA is widest
xr3p vdda outp vssa rppd w=2u l=3.7u
xr3n vdda outn vssa rppd w=2u l=3.7u
* same density as stage 2
xm3p outp s2p t3 vssa sg13_lv_nmos w=84u l=0.16u ng=8
xm3n outn s2n t3 vssa sg13_lv_nmos w=84u l=0.16u ng=8
* 29 fF
xc3p s2p outn cap_cmim w=4.4u l=4.4u
xc3n s2n outp cap_cmim w=4.4u l=4.4u
* 1.16 mA
xt3 t3 ib u3 vssa sg13_lv_nmos w=232u l=0.5u ng=58
xs3 u3 pdn_b vssa vssa sg13_lv_nmos w=52u l=0.13u ng=8

.ends
