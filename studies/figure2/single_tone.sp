* figure2: one single tone through the T network, kit diode with ideal Rb and Cb

* PARAMETERS
* run.py places the corner header, the diode subcircuit and these values ahead of the body.
.param drive_dbm = -20          ; available power of the 50 ohm source
.param carrier = 2.4e9
.param rb = 1000
.param cb = 7.4e-12
.param vbias = 1.5
.param step = 5e-12
.param settle = 40e-9
.param window = 20e-9           ; two windows of whole carrier periods
.param emf = {2*sqrt(2*50*pwr(10, (drive_dbm - 30)/10))}

.csparam step = {step}
.csparam tstart = {settle}
.csparam tstop = {settle + window}

* NETWORK
Vsource source 0 dc 0 sin(0 {emf} {carrier})
Rsource source rfin 50
C1 rfin a {cb}
C2 a rfout {cb}
Rload rfout 0 50
R1 a bias {rb}
Vbias bias 0 {vbias}
Xdiode a 0 kit_diode

.control
op
let anode_op_v = v(a)
print anode_op_v
tran $&step $&tstop $&tstart $&step
linearize v(rfout) v(a)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata tone.dat v(rfout) v(a)
.endc
.end
