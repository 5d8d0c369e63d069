* sparam: small-signal insertion loss of pd_network between 50 ohm ports

* PORTS
Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Rload rfout 0 50

* SUPPLY AND BIAS
* VDDA feeds no pin of pd_network; it is the supply that the top cell's buffer takes.
Vdda vdda 0 {vdd}
Vbias bias 0 {vref}

Xdut rfin rfout bias 0 pd_network

.control
ac lin 1 2.4e9 2.4e9
let il_db = -db(2 * v(rfout) / v(source))
print il_db
.endc
.end
