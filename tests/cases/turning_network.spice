* pd_network whose gain turns from 170 degrees at -20 dBm past 180 to about -150 degrees at +10 dBm
* The linear path is inverted and delayed by 10 degrees of the carrier, and the cubic path by 90
* degrees. An ideal source draws no current from RFIN, so RFIN carries the source EMF.
.subckt pd_network RFIN RFOUT BIAS VSS
ETAP TAP VSS RFIN VSS 1
TLINEAR TAP VSS LINEAR VSS Z0=50 TD=11.5741p
RLINEAR LINEAR VSS 50
TCUBIC TAP VSS CUBIC VSS Z0=50 TD=104.1667p
RCUBIC CUBIC VSS 50
BCORE CORE VSS V = -v(LINEAR, VSS) + 0.25*v(CUBIC, VSS)*v(CUBIC, VSS)*v(CUBIC, VSS)
ROUT CORE RFOUT 50
XD1 A VSS sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40
RB BIAS A 4k
.ends
