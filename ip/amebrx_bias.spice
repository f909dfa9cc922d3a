.subckt amebrx_bias vdda vssa pdn pdn_b lane_pdn ib_tia ib_lim ib_dcl ib_slc ib_dac pg z

* beta multiplier core
* The core current is the gate-source difference of n1 and n2 (103 mV at tt, close to
* PTAT) across a 1 um wide rsil drawn like R_F. Every output scales with 1/R_F over
* process and moves by about 2% over temperature at one process corner.
xmp1 pg pg sp1 vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA diode, 1 uA a finger like the outputs
xmp2 ng pg sp2 vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA, copy of the diode
xep1 sp1 pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8  ; as a lane's source switch, 2 um a uA
xep2 sp2 pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8  ; matched to ep1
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

* dac reference
* The core's difference falls from 133 mV at ff_hot to 80 mV at ss_cold, while the test
* offset that the trim must cancel does not. The reference adds vgs(n1)/rc to a copy of
* the core, and vgs(n1) rises at the slow and cold corner, so the sum over rsil like R_F
* keeps the trim range at the limiter input within 7% over the corners (trim_search).
xoa ya pg spa vdda sg13_lv_pmos w=5u l=1u ng=5  ; 5 uA
xepa spa pdn vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2  ; 2 um a uA as ep1
xma ya x vssa vssa sg13_lv_nmos w=5u l=2u ng=1  ; one finger of n1 at its current density, same vgs
xmb z ya x vssa sg13_lv_nmos w=20u l=1u ng=4  ; follower, 55 mV above vdsat at ss_cold
xrc x rcs vssa rsil w=1u l=1760u  ; 11.8 kohm, same width as R_F and r1, 25 uA at tt
xsc rcs pdn_b vssa vssa sg13_lv_nmos w=10u l=0.13u ng=2  ; 2 mV drop, cuts mb's leakage in power-down
xpz z z spz vdda sg13_lv_pmos w=24u l=1u ng=24  ; 25 uA diode, low vsg for mb's drain
xepz spz pdn vdda vdda sg13_lv_pmos w=48u l=0.13u ng=8  ; 2 um a uA as ep1
xpd3 ya pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; follower off in power-down
xpd4 z pdn_b vdda vdda sg13_lv_pmos w=1u l=0.13u  ; mirror gates to vdda

* first lane
* Further lanes take an amebrx_bias_lane each on pg and z. The core must run while any
* lane does, and each lane's lines follow its own lane_pdn.
xlane vdda lane_pdn pg z ib_tia ib_lim ib_dcl ib_slc ib_dac amebrx_bias_lane

.ends amebrx_bias

* one lane's bias lines from the core's mirror gates pg and z
* Every block clamps its bias line to vssa in power-down. Each output is switched off
* here by its own lane's pdn, so a sleeping lane takes nothing from a core that other
* lanes keep running, and the blocks keep their clamps. The switch sits in the source,
* where it has the whole vdda as gate drive, and every pmos leg of the core has the same
* switch at the same current density, so the drops cancel in the mirror ratio.
.subckt amebrx_bias_lane vdda pdn pg z ib_tia ib_lim ib_dcl ib_slc ib_dac

* outputs
xo1 ib_tia pg s1 vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA, saturated down to 0.33 V at ss_cold
xo2 ib_lim pg s2 vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA
xo3 ib_dcl pg s3 vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA
xo4 ib_slc pg s4 vdda sg13_lv_pmos w=20u l=1u ng=20  ; 20 uA
xo5 ib_dac pg s5 vdda sg13_lv_pmos w=12u l=1u ng=12  ; 12 uA, the ptat part of the dac reference
xoz ib_dac z sz vdda sg13_lv_pmos w=24u l=1u ng=24  ; 1:1 from the 25 uA diode into the dac reference

* lane switches
xe1 s1 pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8  ; 2 um a uA, 1 mV at ss_cold, where 4 mV cost every line 0.3%
xe2 s2 pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8  ; as e1
xe3 s3 pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8  ; as e1
xe4 s4 pdn vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8  ; as e1
xe5 s5 pdn vdda vdda sg13_lv_pmos w=24u l=0.13u ng=4  ; 2 um a uA
xez sz pdn vdda vdda sg13_lv_pmos w=48u l=0.13u ng=8  ; 2 um a uA

.ends amebrx_bias_lane
