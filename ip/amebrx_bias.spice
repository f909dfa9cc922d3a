.subckt amebrx_bias vdda vssa pdn pdn_b ib_tia ib_lim ib_dcl ib_slc ib_dac

* beta multiplier core
* The core current is the gate-source difference of n1 and n2 (103 mV at tt, close to
* PTAT) across a 1 um wide rsil drawn like R_F. Every output scales with 1/R_F over
* process and moves by about 2% over temperature at one process corner.
xmp1 pg pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA diode, 1 uA a finger like the outputs
xmp2 ng pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA, copy of the diode
xmn1 ng ng s1 vssa sg13_lv_nmos w=20u l=2u ng=4  ; moderate inversion at 20 uA
xmn2 pg ng rs vssa sg13_lv_nmos w=160u l=2u ng=32  ; 8 x n1
xr1 rs s2 vssa rsil w=1u l=760u  ; 5.3 kohm, same width as R_F, sets 20 uA at tt
xsw1 s1 pdn_b vssa vssa sg13_lv_nmos w=2u l=0.13u  ; same drop in both legs cancels in the core
xsw2 s2 pdn_b vssa vssa sg13_lv_nmos w=2u l=0.13u  ; matched to sw1

* start-up
xsu1 pg kick ng vssa sg13_lv_nmos w=1u l=0.13u  ; kick current from pg into the n1 diode
xsu2 kick pdn vdda vdda sg13_lv_pmos w=0.5u l=10u  ; about 1 uA pull-up, off in power-down
xsu3 kick ng vssa vssa sg13_lv_nmos w=5u l=2u  ; sinks several uA once the core runs
xsu4 kick pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; keeps the kick off in power-down

* power-down clamps
xpd1 pg pdn_b vdda vdda sg13_lv_pmos w=1u l=0.13u  ; every pmos gate to vdda
xpd2 ng pdn vssa vssa sg13_lv_nmos w=1u l=0.13u  ; core nmos gates to vssa

* outputs
xo1 ib_tia pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA, saturated down to 0.33 V at ss_cold
xo2 ib_lim pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA
xo3 ib_dcl pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA
xo4 ib_slc pg vdda vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA

* dac reference
* The core's difference falls from 133 mV at ff_hot to 80 mV at ss_cold, while the test
* offset that the trim must cancel does not. The reference adds vgs(n1)/rc to a copy of
* the core, and vgs(n1) rises at the slow and cold corner, so the sum over rsil like R_F
* keeps the trim range at the limiter input within 7% over the corners (trim_search).
xo5 ib_dac pg vdda vdda sg13_lv_pmos w=12u l=1u ng=12  ; 12 uA, the ptat part
xoa ya pg vdda vdda sg13_lv_pmos w=5u l=1u ng=5  ; 5 uA
xma ya x vssa vssa sg13_lv_nmos w=5u l=2u ng=1  ; one finger of n1 at its current density, same vgs
xmb z ya x vssa sg13_lv_nmos w=20u l=1u ng=4  ; follower, 55 mV above vdsat at ss_cold
xrc x rcs vssa rsil w=1u l=1760u  ; 11.8 kohm, same width as R_F and r1, 25 uA at tt
xsc rcs pdn_b vssa vssa sg13_lv_nmos w=10u l=0.13u ng=2  ; 2 mV drop, cuts mb's leakage in power-down
xpz z z vdda vdda sg13_lv_pmos w=24u l=1u ng=24  ; 25 uA diode, low vsg for mb's drain
xoz ib_dac z vdda vdda sg13_lv_pmos w=24u l=1u ng=24  ; 1:1 into the dac reference
xpd3 ya pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; follower off in power-down
xpd4 z pdn_b vdda vdda sg13_lv_pmos w=1u l=0.13u  ; mirror gates to vdda

.ends
