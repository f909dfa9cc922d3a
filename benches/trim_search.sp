amebrx trim search over operating points
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

.param vsup={vdd}

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0

* photodiode, dark, and the noise input
cpd pd 0 3.5p
idark 0 pd dc 10n ac 1

* channel awake with the detectors in reset, as during the search, and the test
* offset in series with the limiter's negative input as in burst
xrx vdda vssa vddd vssd pd dout pdn pk_rst c4 c3 c2 c1 c0 ls_p ls_n ls_p lim_inn amebrx_core
voffset lim_inn ls_n dc 20m
cdout dout 0 50f
vpdn pdn 0 0
vrst pk_rst 0 {vdd}

* code pins from one swept source, as in dac_dc
vcode code 0 0
bc0 c0 0 v = vsup*(floor(v(code)+0.5) - 2*floor(v(code)/2+0.25))
bc1 c1 0 v = vsup*(floor(v(code)/2+0.25) - 2*floor(v(code)/4+0.125))
bc2 c2 0 v = vsup*(floor(v(code)/4+0.125) - 2*floor(v(code)/8+0.0625))
bc3 c3 0 v = vsup*(floor(v(code)/8+0.0625) - 2*floor(v(code)/16+0.03125))
bc4 c4 0 v = vsup*floor(v(code)/16+0.03125)

.control
set num_threads=1

* results live in the const plot, which every operating point can see
setplot const
let vsup = 0
let lim_0 = 0
let lim_31 = 0
let code = 16
let bit = 16
let ok = 1
let light = 0
let vout = 0
let kept = 0
let final = 0
let pair = 0
let out_low = 0
let out_high = 0
let step = 0
let null_code = 0
let step_mv = 0
let full_scale_mv = 0
let need_mv = 0
let residual_mv = 0
let spare_mv = 0
let in_rms_na = -1
let in_top_na = -1

* full scale at the limiter input
op
let vsup = v(vddd)
let lim_0 = v(ls_p) - v(lim_inn)
alter vcode dc = 31
op
let lim_31 = v(ls_p) - v(lim_inn)

* successive approximation as in the sequencer: start at 10000, keep a bit while
* the dark input reads light, then add one so that the residual is on the dark side
while bit ge 1
  alter vcode dc = code
  op
  let vout = v(dout)
  * a metastable latch in an operating point is no decision
  if vout gt 0.25*vsup & vout lt 0.75*vsup
    let ok = 0
  end
  let light = vout gt 0.5*vsup
  if light eq 0
    let code = code - bit
  end
  let bit = floor(bit/2)
  if bit ge 1
    let code = code + bit
  end
end
let kept = code
let final = code + 1
if final gt 31
  let final = 31
end

* crossing of the limiter output between the last light code and the next one,
* extrapolated past code 31 when the search ran out of range
let pair = kept
if pair gt 30
  let pair = 30
end
alter vcode dc = pair
op
let out_low = v(xrx.lim_outp) - v(xrx.lim_outn)
alter vcode dc = pair + 1
op
let out_high = v(xrx.lim_outp) - v(xrx.lim_outn)

* range, need and residual at the limiter input
let step = (lim_31 - lim_0)/31
let null_code = pair + out_low/(out_low - out_high)
let step_mv = 1000*step
let full_scale_mv = 1000*(lim_31 - lim_0)/2
let need_mv = step_mv*(null_code - 15.5)
let residual_mv = step_mv*(final - null_code)
let spare_mv = step_mv*(30 - null_code)

* input noise over 175 MHz as tia_noise takes it, at the final code and with the
* offset moved so that the chain balances at code 30, the top of the range
alter vcode dc = final
noise v(xrx.xlim.s1p, xrx.xlim.s1n) idark dec 20 10k 175meg
let in_rms_na = inoise_total*1e9
alter voffset dc = 0.02 + spare_mv/1000
alter vcode dc = 30
noise v(xrx.xlim.s1p, xrx.xlim.s1n) idark dec 20 10k 175meg
let in_top_na = inoise_total*1e9

if ok gt 0 & step gt 0 & abs(out_low - out_high) gt 0
  echo "trim_code = $&final"
  echo "residual_mv = $&residual_mv"
  echo "step_mv = $&step_mv"
  echo "full_scale_mv = $&full_scale_mv"
  echo "null_code = $&null_code"
  echo "need_mv = $&need_mv"
  echo "spare_mv = $&spare_mv"
  if in_rms_na gt 0 & in_top_na gt 0
    echo "in_rms_na = $&in_rms_na"
    echo "in_top_na = $&in_top_na"
  end
end
.endc
.end
