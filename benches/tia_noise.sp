amebrx front-end noise testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode
cpd pd 0 3.5p
iin 0 pd dc 0 ac 1

* The detectors are held at their reset level, which biases A_f as in a burst. In a
* burst each detector recharges C_pk through its follower at every peak and holds it
* in between, so C_pk keeps a sampled noise of about kT/C, which the reset switches'
* kT/C stands for here. The followers' own noise during the peaks is not counted.
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p ls_n amebrx_core
cdout dout 0 50f
vpdn pdn 0 0
vrst pk_rst 0 {vdd}
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

.control
set num_threads=1
noise v(xrx.xlim.s1p, xrx.xlim.s1n) iin dec 20 10k 175meg
setplot noise2
let in_rms_na = inoise_total*1e9
echo "in_rms_na = $&in_rms_na"
.endc
.end
