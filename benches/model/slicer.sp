amebrx model parameters, slicer trip points and delay
vvdda vdda 0 {vdd}
vvssa vssa 0 0

xbias vdda vssa 0 vdda 0 ib_tia ib_lim ib_dcl ib_slc ib_dac bias_pg bias_z amebrx_bias
xslicer vdda vssa vdda vssa 0 vdda ib_slc inp inn dout amebrx_slicer
cdout dout 0 50f

* slow triangle for the trip points, then a fast step for the delay
vdiff diff 0 pwl(0 -10m 100n -10m 600n 10m 1100n -10m)
binp inp 0 v = {lim_cm} + 0.5*v(diff)
binn inn 0 v = {lim_cm} - 0.5*v(diff)

.control
set num_threads=1

* The triangle moves 40 uV/ns, so a 500 ps step resolves a trip point to 20 uV. The
* step is a transient of its own, at the 20 ps step that the delay needs.
tran 20p 1100n 0 500p
let half = {vdd}/2
let up_t = -1
let down_t = -1
meas tran up_t when v(dout)=half rise=1 from=100n to=600n
meas tran down_t when v(dout)=half fall=1 from=600n to=1100n
if up_t > 0
  if down_t > 0
    let up_v = -10m + 20m*(up_t - 100n)/500n
    let down_v = 10m - 20m*(down_t - 600n)/500n
    echo "slicer_up_v = $&up_v"
    echo "slicer_down_v = $&down_v"
  end
end

alter @vdiff[pwl] = [ 0 -10m 20n -10m 20.1n 50m 100n 50m ]
tran 20p 100n
let half = {vdd}/2
let delay_t = -1
meas tran delay_t when v(dout)=half rise=1 from=20n
if delay_t > 0
  let delay = (delay_t - 20.05n)*1e9
  echo "slicer_delay_ns = $&delay"
end
.endc
.end
