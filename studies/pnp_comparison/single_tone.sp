* pnp_comparison: small-signal loss and one single-tone level of pd_network

* PARAMETERS
* run.py sets drive_dbm, step, settle and window, and places the corner header and
* the network ahead of this body.
.param drive_dbm = -20          ; available power of the 50 ohm source
.param carrier = 2.4e9
.param step = 0.2e-12           ; maximum time step and the saved grid
.param settle = 60e-9           ; start of the saved data
.param window = 20e-9           ; two windows of whole carrier periods
.param vref_low = 0.9
.param emf = {2*sqrt(2*50*pwr(10, (drive_dbm - 30)/10))}

.csparam carrier = {carrier}
.csparam step = {step}
.csparam tstart = {settle}
.csparam tstop = {settle + window}
.csparam vref_low = {vref_low}

* PORTS
* The tone starts as a sine, so the transient starts from the operating point.
Vsource source 0 dc 0 ac 1 sin(0 {emf} {carrier})
Rsource source rfin 50
Rload rfout 0 50
Vbias bias 0 {vref}

Xdut rfin rfout bias 0 pd_network

.control
* MODEL CHANGES

* OPERATING POINT
op
let anode_op_v = v(xdut.a)
let diode_op_ma = -i(vbias)*1e3
print anode_op_v diode_op_ma
* DEVICE FIGURES

* SMALL SIGNAL
ac lin 1 $&carrier $&carrier
let il_db = -db(2*v(rfout)/v(source))
let il_deg = 180/pi*ph(2*v(rfout)/v(source))
print il_db il_deg

* SINGLE TONE
tran $&step $&tstop $&tstart $&step
linearize v(xdut.a) v(rfout)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata tone.dat v(xdut.a) v(rfout)
let samples = length(time)
print samples

* LOSS AT THE LOW VREF
alter vbias dc = $&vref_low
op
ac lin 1 $&carrier $&carrier
let il_low_db = -db(2*v(rfout)/v(source))
print il_low_db
.endc
.end
