* ripple: sidebands of the predistorter's 2.4 GHz tone under a sine ripple on VDDA

* PARAMETERS
.param carrier = 2.4e9
.param step = 10e-12            ; maximum time step and the saved grid
.param ripple_hz = 1e6
.param ripple = 10e-3           ; peak ripple on VDDA
* Under the +10 dBm tone the mean of BIAS still drifted after 1 us at tt with VREF = 0.9 V, and
* the sideband moved by 0.1 dB from one window to the next, so 2 us are left out.
.param settle = {2/ripple_hz}   ; left out before the first window
.param window = {1/ripple_hz}   ; whole ripple and carrier periods
.param windows = 2
.param low_dbm = -20            ; available power of the 50 ohm source
.param high_dbm = 10
.param drive_dbm = {low_dbm}
.param emf = {2*sqrt(2*50*pwr(10, (drive_dbm - 30)/10))}

* DC SOLUTION BOUNDS
* The closed loop needs more Newton steps, a finer source ramp and ngspice's adaptive gmin
* stepping (gminsteps = 1) where the runner's ten fixed gmin steps fail, so this line
* overrides the runner's counts.
.options itl1=500 itl2=500 gminsteps=1 srcsteps=200

* ngspice saves the run on the step grid, which the FFT of each window needs.
.options interp

* PORTS
* The tone and the ripple start as sines, so the transient starts from the operating point.
Vsource source 0 dc 0 sin(0 {emf} {carrier})
Rsource source rfin 50
Rload rfout 0 50

* SUPPLY AND SETTING
Vdda vdda 0 dc {vdd} sin({vdd} {ripple} {ripple_hz})
Vref vref 0 {vref}

Xdut rfin rfout vref vdda 0 predistorter

.csparam carrier = {carrier}
.csparam ripple_hz = {ripple_hz}
.csparam ripple = {ripple}
.csparam step = {step}
.csparam settle = {settle}
.csparam window = {window}
.csparam windows = {windows}
.csparam low_dbm = {low_dbm}
.csparam high_dbm = {high_dbm}

.control
set filetype = binary
let run_end = settle + windows*window

* SETTINGS FOR THE FFT
let carrier_hz = carrier
let ripple_v = ripple
let step_s = step
let settle_s = settle
let window_s = window
print carrier_hz ripple_hz ripple_v step_s settle_s window_s windows low_dbm high_dbm

* ONE RUN FOR EACH TONE
let tones = 0
foreach drive $&low_dbm $&high_dbm
  alterparam drive_dbm = $drive
  reset
  save v(rfout) v(xdut.bias) v(vdda)
  tran $&step $&run_end $&settle $&step
  write ripple_$drive v(rfout) v(xdut.bias) v(vdda)
  destroy all
  let tones = tones + 1
end
print tones
.endc
.end
