* sparam_top: small-signal insertion loss of the predistorter between 50 ohm ports, with its buffer driving BIAS

* DC SOLUTION BOUNDS
* The closed loop needs more Newton steps, a finer source ramp and ngspice's adaptive gmin
* stepping (gminsteps = 1) where the runner's ten fixed gmin steps fail, so this line
* overrides the runner's counts.
.options itl1=500 itl2=500 gminsteps=1 srcsteps=200

* PORTS
Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Rload rfout 0 50

* SUPPLY AND SETTING
Vdda vdda 0 {vdd}
Vref vref 0 {vref}

Xdut rfin rfout vref vdda 0 predistorter

.control
ac lin 1 2.4e9 2.4e9
let il_db = -db(2 * v(rfout) / v(source))
print il_db
.endc
.end
