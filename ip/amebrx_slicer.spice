.subckt amebrx_slicer vdda vssa vddd vssd pdn pdn_b ib inp inn dout

* bias
xnb ib ib sb vssa sg13_lv_nmos w=4u l=1u ng=2  ; 20 uA diode, unit of the tails
xsb sb pdn_b vssa vssa sg13_lv_nmos w=2u l=0.13u  ; switch
xpb ib pdn vssa vssa sg13_lv_nmos w=1u l=0.13u  ; holds ib low in power-down

* preamplifier
xr1 vdda pre_n vssa rppd w=1u l=14u  ; 3.7 kohm, 0.3 V drop keeps the next tail saturated at ss_cold
xr2 vdda pre_p vssa rppd w=1u l=14u  ; matched to r1
xm1 pre_n inp t1 vssa sg13_lv_nmos w=35u l=1u ng=7  ; 35 um2 for about 1 mV offset, gain 3.4
xm2 pre_p inn t1 vssa sg13_lv_nmos w=35u l=1u ng=7  ; matched to m1
xt1 t1 ib st1 vssa sg13_lv_nmos w=32u l=1u ng=16  ; 160 uA, 8 x ib
xs1 st1 pdn_b vssa vssa sg13_lv_nmos w=10u l=0.13u ng=2  ; switch, 10 mV drop

* transconductor
xm3 a1 pre_p t2 vssa sg13_lv_nmos w=12u l=0.3u ng=4  ; 3.6 um2 keeps its offset below 1 mV at the input
xm4 a2 pre_n t2 vssa sg13_lv_nmos w=12u l=0.3u ng=4  ; matched to m3
xt2 t2 ib st2 vssa sg13_lv_nmos w=20u l=1u ng=10  ; 100 uA, 5 x ib
xs2 st2 pdn_b vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2  ; switch, 8 mV drop
xp3 a1 a1 vdda vdda sg13_lv_pmos w=8u l=0.2u ng=4  ; 50 uA diode, small gate load for speed
xp4 a2 a2 vdda vdda sg13_lv_pmos w=8u l=0.2u ng=4  ; matched to p3

* complementary outputs
* Outputs o and ob are mirror images of each other, so either edge of the input
* reaches the latch through the same kind of path and the delays match.
xp5 o a1 vdda vdda sg13_lv_pmos w=8u l=0.2u ng=4  ; 1:1 from p3
xn5 o b vssa vssa sg13_lv_nmos w=4u l=0.3u ng=2  ; 1:1 from n6
xp6 b a2 vdda vdda sg13_lv_pmos w=8u l=0.2u ng=4  ; 1:1 from p4
xn6 b b vssa vssa sg13_lv_nmos w=4u l=0.3u ng=2  ; 50 uA diode, longer for output resistance
xp7 ob a2 vdda vdda sg13_lv_pmos w=8u l=0.2u ng=4  ; 1:1 from p4
xn7 ob bb vssa vssa sg13_lv_nmos w=4u l=0.3u ng=2  ; 1:1 from n8
xp8 bb a1 vdda vdda sg13_lv_pmos w=8u l=0.2u ng=4  ; 1:1 from p3
xn8 bb bb vssa vssa sg13_lv_nmos w=4u l=0.3u ng=2  ; matched to n6

* set and reset
* Both o and ob rest near one nmos vgs at balance, below the trip point of these
* inverters, so the latch holds its state within a few mV of balance. The dead band is
* symmetric and adds no duty-cycle error, and it keeps dout clean on a slow input.
xi1n s o vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; weak nmos puts the trip point above the o rest level
xi1p s o vdda vdda sg13_lv_pmos w=2u l=0.13u  ; 4:1 to the nmos
xi2n r ob vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; matched to i1
xi2p r ob vdda vdda sg13_lv_pmos w=2u l=0.13u  ; matched to i1

* latch
* Reset reaches q through two gates and set through one, so the reset side is sized
* stronger to even out the dout edges.
xq1p q s vdda vdda sg13_lv_pmos w=1.5u l=0.13u  ; set pull-up
xq2p q qb vdda vdda sg13_lv_pmos w=1u l=0.13u  ; minimum
xq1n q s q1 vssa sg13_lv_nmos w=2u l=0.13u  ; strong stack for the reset edge
xq2n q1 qb vssa vssa sg13_lv_nmos w=2u l=0.13u  ; strong stack for the reset edge
xq3p qb r vdda vdda sg13_lv_pmos w=2u l=0.13u  ; strong reset pull-up
xq4p qb q vdda vdda sg13_lv_pmos w=1u l=0.13u  ; minimum
xq3n qb r q2 vssa sg13_lv_nmos w=1u l=0.13u  ; minimum
xq4n q2 q vssa vssa sg13_lv_nmos w=1u l=0.13u  ; minimum

* power-down clamps
* ob is pulled high and o low, so the latch is reset and dout is low.
xc1 a1 pdn_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; pmos gates to vdda
xc2 a2 pdn_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; pmos gates to vdda
xc3 b pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; nmos gates to vssa
xc4 bb pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; nmos gates to vssa
xc5 o pdn vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; set released
xc6 ob pdn_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; reset asserted

* output buffer
* q keeps the inverter that it drove when dout was on vdda, and qb stays unloaded, so the
* latch answers slow and small inputs as before. Loading qb as well moved dcd_forced.
xa1n d_a q vssa vssa sg13_lv_nmos w=1u l=0.13u  ; light load on q
xa1p d_a q vdda vdda sg13_lv_pmos w=2u l=0.13u  ; 2:1 for equal edges
xa2n e_a d_a vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; drives one 1 um gate
xa2p e_a d_a vdda vdda sg13_lv_pmos w=1u l=0.13u  ; 2:1 for equal edges

* crossing onto vddd
* A cross-coupled pair on vddd takes dout off the input devices' rails, and no static
* current flows with either supply the higher one.
xl1 x_b e_a vssd vssd sg13_lv_nmos w=1u l=0.13u  ; 2:1 to l3
xl2 x d_a vssd vssd sg13_lv_nmos w=1u l=0.13u  ; matched to l1
xl3 x_b x vddd vddd sg13_lv_pmos w=0.5u l=0.13u  ; weak, l1 flips it with vdda at 1.08 V and vddd at 1.32 V
xl4 x x_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u  ; matched to l3

* driver on vddd
* On a rising q, x rises only after x_b has fallen, about 100 ps after x falls on a
* falling q. i3 trips low and i4 high, which takes that back. The rising edge is left
* 2 ps (tt) to 7 ps (ss_hot) late, which holds the channel's duty cycle at the forced
* codes where it was with the driver on vdda (dcd_forced at ss_hot).
xi3n d x vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; strong nmos, early on the slow rise of x
xi3p d x vddd vddd sg13_lv_pmos w=1u l=0.13u  ; weak pmos, late on the fast fall of x
xi4n dout d vssd vssd sg13_lv_nmos w=3u l=0.13u  ; fanout 3 into 50 fF and a gate
xi4p dout d vddd vddd sg13_lv_pmos w=8.6u l=0.13u ng=2  ; about 3:1, trips high on d

.ends
