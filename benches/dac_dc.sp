amebrx_dac dc transfer over every code

.param vsup={vdd}
.param vhold=0.6

vdd vdda 0 {vdd}
vss vssa 0 0
vpdn pdn 0 0
vpdn_b pdn_b 0 {vdd}

* reference from the bias block, the other outputs held at their loads' gate level
xbias vdda vssa pdn pdn_b pdn ib_tia ib_lim ib_dcl ib_slc ib bias_pg bias_z amebrx_bias
vtia ib_tia 0 0.5
vlim ib_lim 0 0.5
vdcl ib_dcl 0 0.5
vslc ib_slc 0 0.5

* summing nodes held near the tia input level
vsig sum_sig 0 {vhold}
vdum sum_dum 0 {vhold}

* code from a swept source, one bit per pin
vcode code 0 0
bc0 c0 0 v = vsup*(floor(v(code)+0.5) - 2*floor(v(code)/2+0.25))
bc1 c1 0 v = vsup*(floor(v(code)/2+0.25) - 2*floor(v(code)/4+0.125))
bc2 c2 0 v = vsup*(floor(v(code)/4+0.125) - 2*floor(v(code)/8+0.0625))
bc3 c3 0 v = vsup*(floor(v(code)/8+0.0625) - 2*floor(v(code)/16+0.03125))
bc4 c4 0 v = vsup*floor(v(code)/16+0.03125)
bc0b c0b 0 v = vsup - v(c0)
bc1b c1b 0 v = vsup - v(c1)
bc2b c2b 0 v = vsup - v(c2)
bc3b c3b 0 v = vsup - v(c3)
bc4b c4b 0 v = vsup - v(c4)

xdac vdda vssa pdn pdn_b ib sum_sig sum_dum c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b amebrx_dac

.control
set num_threads=1

dc vcode 0 31 1
let isig = -i(vsig)
let idum = -i(vdum)
let diff = isig - idum
let unit = (diff[31] - diff[0])/62
let full = isig[31]
let step = diff[1,31] - diff[0,30]
let dnl = step/(2*unit) - 1
let dnl_max = vecmax(abs(dnl))
let monotonic = vecmin(step) gt 0
let unit_ua = unit*1e6
let full_ua = full*1e6
let mid_ua = diff[16]*1e6
echo "unit_ua = $&unit_ua"
echo "full_scale_ua = $&full_ua"
echo "mid_scale_ua = $&mid_ua"
echo "dnl_max_lsb = $&dnl_max"
echo "monotonic = $&monotonic"

* same sweep with the summing nodes at the lowest expected level
alter vsig dc = 0.45
alter vdum dc = 0.45
dc vcode 0 31 1
let full_low = -i(vsig)[31]
let droop_pct = 100*(dc1.full - full_low)/dc1.full
echo "full_scale_droop_pct = $&droop_pct"
.endc

.end
