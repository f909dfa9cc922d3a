amebrx power-down current testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/amebrx.spice

* three channels, vdda at {vdd} in each and vddd at {vdd}, 1.08 V and 1.32 V
vvdda_same vdda_same 0 {vdd}
vvddd_same vddd_same 0 {vdd}
vvdda_low vdda_low 0 {vdd}
vvddd_low vddd_low 0 1.08
vvdda_high vdda_high 0 {vdd}
vvddd_high vddd_high 0 1.32
vvssa vssa 0 0
vvssd vssd 0 0

* photodiodes, dark
cpd_same pd_same 0 3.5p
idark_same 0 pd_same 10n
cpd_low pd_low 0 3.5p
idark_low 0 pd_low 10n
cpd_high pd_high 0 3.5p
idark_high 0 pd_high 10n

xrx_same vdda_same vssa vddd_same vssd pd_same dout_same pdn_same pk_rst_same
+ code_same code_same code_same code_same code_same amebrx
xrx_low vdda_low vssa vddd_low vssd pd_low dout_low pdn_low pk_rst_low
+ code_low code_low code_low code_low code_low amebrx
xrx_high vdda_high vssa vddd_high vssd pd_high dout_high pdn_high pk_rst_high
+ code_high code_high code_high code_high code_high amebrx
cdout_same dout_same 0 50f
cdout_low dout_low 0 50f
cdout_high dout_high 0 50f

* Each channel starts in power-down, is awake from 20 ns to 220 ns with its detectors
* in reset, and then sleeps, as the sequencer leaves it. Its control inputs swing to its
* own vddd.
vpdn_same pdn_same 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd})
vrst_same pk_rst_same 0 {vdd}
vcode_same code_same 0 0
vpdn_low pdn_low 0 pwl(0 1.08 20n 1.08 20.1n 0 220n 0 220.1n 1.08)
vrst_low pk_rst_low 0 1.08
vcode_low code_low 0 0
vpdn_high pdn_high 0 pwl(0 1.32 20n 1.32 20.1n 0 220n 0 220.1n 1.32)
vrst_high pk_rst_high 0 1.32
vcode_high code_high 0 0

.control
set num_threads=1
save i(vvdda_same) i(vvddd_same) i(vvdda_low) i(vvddd_low) i(vvdda_high) i(vvddd_high)
+ v(vdda_same) v(xrx_same.xcore.pdn) v(xrx_low.xcore.pdn) v(xrx_high.xcore.pdn)
tran 1n 2u

* a failed measure keeps its old value, so each result starts invalid
let ok = 1
let half = 0.5*vecmax(v(vdda_same))
foreach case same low high
  let idd_$case = 1
  let iddd_$case = 1
  let pdn_$case = -1
  let awake_$case = 1
  meas tran awake_$case avg i(vvdda_$case) from=150n to=200n
  meas tran idd_$case avg i(vvdda_$case) from=1.8u to=2u
  meas tran iddd_$case avg i(vvddd_$case) from=1.8u to=2u
  meas tran pdn_$case min v(xrx_{$case}.xcore.pdn) from=300n to=2u
  if idd_$case > 0.5 | iddd_$case > 0.5 | pdn_$case < half
    let ok = 0
  end
  * the channel must have woken, or the sleep that follows shows nothing
  if awake_$case > -1e-3
    let ok = 0
  end
end

* idd_ua is the worst vdda current of the three
let idd_ua = -1e6*idd_same
foreach case low high
  if -1e6*idd_$case > idd_ua
    let idd_ua = -1e6*idd_$case
  end
end

if ok > 0
  foreach case same low high
    let vdda_ua = -1e6*idd_$case
    let vddd_ua = -1e6*iddd_$case
    echo "idd_{$case}_ua = $&vdda_ua"
    echo "iddd_{$case}_ua = $&vddd_ua"
  end
  echo "idd_ua = $&idd_ua"
end
.endc
.end
